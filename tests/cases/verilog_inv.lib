/* Tables are linear in slew and load, so the FO4 point is exact: load 4 x 0.002 = 0.008 pF,
   slew 0.04 + 5 x 0.008 = 0.08 ns, rise 0.02 + 0.1 x 0.08 + 2 x 0.008 = 0.044 ns and
   fall 0.01 + 0.2 x 0.08 + 1 x 0.008 = 0.034 ns. */
library ("javot__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("jv_inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.002, 0.05");
                    values ("0.025, 0.121", "0.074, 0.17");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.002, 0.05");
                    values ("0.014, 0.062", "0.112, 0.16");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.002, 0.05");
                    values ("0.05, 0.29", "0.05, 0.29");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.002, 0.05");
                    values ("0.05, 0.29", "0.05, 0.29");
                }
            }
        }
    }
}
