kind = "cells"

[[spec]]
name = "balance_inv"
figure = "balance.jv_inv_1_skew_pct"
max = 10
