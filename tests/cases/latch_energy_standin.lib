/* Stand-in Liberty for the latch energy bench: every entry of rise plus fall is the stand-in latch's
   32.4 fJ. */
library (latch_energy_standin) {
    cell ("jv_dice_1") {
        pin ("Q") {
            direction : "output";
            internal_power () {
                related_pin : "D";
                rise_power (energy_4x2) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.002, 0.15");
                    values ("0.0324, 0.0324", \
                            "0.0324, 0.0324", \
                            "0.0324, 0.0324", \
                            "0.0324, 0.0324");
                }
                fall_power (energy_4x2) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.002, 0.15");
                    values ("0, 0", \
                            "0, 0", \
                            "0, 0", \
                            "0, 0");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power (energy_4x2) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.002, 0.15");
                    values ("0.0162, 0.0162", \
                            "0.0162, 0.0162", \
                            "0.0162, 0.0162", \
                            "0.0162, 0.0162");
                }
                fall_power (energy_4x2) {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.002, 0.15");
                    values ("0.0162, 0.0162", \
                            "0.0162, 0.0162", \
                            "0.0162, 0.0162", \
                            "0.0162, 0.0162");
                }
            }
        }
    }
}
