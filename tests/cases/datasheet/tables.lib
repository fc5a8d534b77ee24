/* ---------------------------------------------------------------------------
   tables.lib  Invented tables in the kit's layout, for the datasheet tests
   --------------------------------------------------------------------------- */

library ("tables_tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8;

    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_template") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.01, 0.15, 1.5");
        index_2 ("0.01, 0.15, 1.5");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }

    cell ("tables_flop") {
        area : 10.0;
        cell_leakage_power : 1.0;
        pin ("CLK") {
            capacitance : 0.002;
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.3000000000, 0.9000000000, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.2000000000, 0.8000000000, 2.4000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0015;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1100000000, 0.1200000000, 0.1300000000", \
                            "0.2100000000, 0.2200000000, 0.2300000000", \
                            "0.3100000000, 0.3200000000, 0.3300000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.01, 0.15, 1.5");
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23", \
                            "0.31, 0.32, 0.33");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2 ("0.0010000000, 0.0100000000, 0.0500000000");
                    values ("0.3000000000, 0.3500000000, 0.5000000000", \
                            "0.3400000000, 0.4000000000, 0.5800000000", \
                            "0.4500000000, 0.5200000000, 0.7600000000");
                }
            }
        }
    }
}
