/* ---------------------------------------------------------------------------
   pomx_inv_2.lib  Delay tables of the hand delay test
   --------------------------------------------------------------------------- */

library ("hand_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    cell ("pomx_inv_2") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.24");
                    values ("0.018, 0.044, 0.125, 0.289, 0.670", \
                        "0.032, 0.059, 0.141, 0.304, 0.685", \
                        "0.050, 0.095, 0.181, 0.344, 0.726", \
                        "0.085, 0.165, 0.311, 0.487, 0.866", \
                        "0.152, 0.274, 0.521, 0.827, 1.278");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.24");
                    values ("0.012, 0.026, 0.072, 0.162, 0.372", \
                        "0.022, 0.041, 0.087, 0.176, 0.387", \
                        "0.030, 0.064, 0.124, 0.214, 0.425", \
                        "0.031, 0.095, 0.208, 0.341, 0.557", \
                        "0.001, 0.107, 0.303, 0.540, 0.892");
                }
            }
        }
    }
}
