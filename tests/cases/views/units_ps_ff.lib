/* Liberty in ps, fF, mV and nW, with the index given only by the template, for the reader's unit conversion */
library ("units_ps_ff") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, ff);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 500;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("100, 1000");
        index_2 ("1, 10");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("100, 1000");
        index_2 ("1, 10");
    }
    cell ("gr_xor2_1") {
        area : 13.7632;
        cell_footprint : "gr_xor2_1";
        cell_leakage_power : 2.5;
        pin ("A") {
            direction : "input";
            capacitance : 1.8;
            rise_capacitance : 1.9;
            fall_capacitance : 1.7;
        }
        pin ("B") {
            direction : "input";
            capacitance : 2;
            rise_capacitance : 2;
            fall_capacitance : 2;
        }
        pin ("X") {
            direction : "output";
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    values ("400, 900", \
                            "700, 1500");
                }
                rise_transition ("delay_2x2") {
                    values ("300, 1200", "600, 1500");
                }
                cell_fall ("delay_2x2") {
                    values ("350, 800", "650, 1400");
                }
                fall_transition ("delay_2x2") {
                    values ("250, 1100", "550, 1400");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    values ("700, 900", "800, 1000");
                }
                fall_power ("energy_2x2") {
                    values ("500, 600", "550, 650");
                }
            }
        }
    }
}
