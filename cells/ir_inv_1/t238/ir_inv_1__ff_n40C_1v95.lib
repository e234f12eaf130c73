library ("ir_t238_ir_inv_1__ff_n40C_1v95") {
    /* ir_inv_1, template t238, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
    /* written by char/characterize.py from ngspice on the Magic extraction with parasitics; */
    /* pin capacitance read at input slew 0.0531329 ns and output load 0.0005 pF over the input edge (its 0-100 % ramp); */
    /* internal_power = energy from VPWR over the output edge - 1/2 C_load VDD^2 (pJ) */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("ir_inv_1") {
        leakage_power () {
            value : 5.063409e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.2205840000;
            when : "A";
        }
        area : 4.3792000000;
        cell_leakage_power : 0.1103173170;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0025054795;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024873026;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025236564;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243117, 0.0040573275, 0.0115577979, 0.0329238129, 0.0937875421, 0.2671653825");
                    values("-0.0031989555, -0.0047924056, -0.0095644016, -0.0236504559, -0.0641881939, -0.1798714136, -0.5094917625", \
                        "-0.0034141965, -0.0050314171, -0.0097829634, -0.0237921234, -0.0642406899, -0.1798915551, -0.5094990145", \
                        "-0.0033087990, -0.0050468611, -0.0099268149, -0.0239323947, -0.0643276989, -0.1799260292, -0.5095117266", \
                        "-0.0023303378, -0.0043047983, -0.0095401163, -0.0238513722, -0.0643473627, -0.1799385345, -0.5095171086", \
                        "0.0008411657, -0.0014688061, -0.0074243916, -0.0226472121, -0.0638021056, -0.1797138399, -0.5094188871", \
                        "0.0090923430, 0.0064145564, -0.0004900239, -0.0176492607, -0.0609088906, -0.1782374355, -0.5087363637", \
                        "0.0289495050, 0.0259367474, 0.0180228861, -0.0017474982, -0.0499318902, -0.1718671569, -0.5054068069");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243117, 0.0040573275, 0.0115577979, 0.0329238129, 0.0937875421, 0.2671653825");
                    values("0.0086666385, 0.0105723074, 0.0158478561, 0.0304091718, 0.0712198158, 0.1870208856, 0.5166832166", \
                        "0.0086482890, 0.0104597924, 0.0156210711, 0.0301751718, 0.0710803908, 0.1869584856, 0.5166598166", \
                        "0.0089806080, 0.0106979459, 0.0156782061, 0.0300318468, 0.0709006008, 0.1868492856, 0.5166091166", \
                        "0.0100988940, 0.0116870834, 0.0164320761, 0.0304132668, 0.0709318008, 0.1867498356, 0.5165330666", \
                        "0.0132339675, 0.0145623194, 0.0188884911, 0.0322692768, 0.0719848008, 0.1871359356, 0.5165642666", \
                        "0.0213725850, 0.0222721124, 0.0257382561, 0.0379531368, 0.0761934858, 0.1895675856, 0.5176309166", \
                        "0.0411483150, 0.0416126024, 0.0438233361, 0.0536258718, 0.0889381008, 0.1987579356, 0.5228608166");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2671653825;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243117, 0.0040573275, 0.0115577979, 0.0329238129, 0.0937875421, 0.2671653825");
                    values("0.0093657200, 0.0118978000, 0.0188265000, 0.0379595000, 0.0919164000, 0.2453310000, 0.6822330000", \
                        "0.0111976000, 0.0147394000, 0.0222457000, 0.0414086000, 0.0954204000, 0.2488670000, 0.6857830000", \
                        "0.0118229000, 0.0169765000, 0.0281367000, 0.0497107000, 0.1036270000, 0.2570600000, 0.6939780000", \
                        "0.0093403300, 0.0165423000, 0.0324053000, 0.0640434000, 0.1230990000, 0.2761560000, 0.7129440000", \
                        "-0.0018014500, 0.0083274300, 0.0305719000, 0.0754092000, 0.1604360000, 0.3211850000, 0.7570340000", \
                        "-0.0348707000, -0.0208499000, 0.0103622000, 0.0733485000, 0.1942760000, 0.4176060000, 0.8605930000", \
                        "-0.1200050000, -0.1015300000, -0.0586864000, 0.0297078000, 0.1996830000, 0.5192510000, 1.1000800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243117, 0.0040573275, 0.0115577979, 0.0329238129, 0.0937875421, 0.2671653825");
                    values("0.0121185000, 0.0157641000, 0.0259312000, 0.0540922000, 0.1331600000, 0.3575850000, 0.9965150000", \
                        "0.0168507000, 0.0207060000, 0.0305931000, 0.0586940000, 0.1379010000, 0.3624500000, 1.0014400000", \
                        "0.0239785000, 0.0298074000, 0.0422137000, 0.0700043000, 0.1490870000, 0.3737280000, 1.0128100000", \
                        "0.0357788000, 0.0439596000, 0.0620453000, 0.0971707000, 0.1756880000, 0.4000280000, 1.0391000000", \
                        "0.0579130000, 0.0688457000, 0.0936433000, 0.1447040000, 0.2389200000, 0.4617810000, 1.1001100000", \
                        "0.1018200000, 0.1165600000, 0.1499550000, 0.2199950000, 0.3573880000, 0.6072890000, 1.2426700000", \
                        "0.1943830000, 0.2132930000, 0.2581350000, 0.3527590000, 0.5428280000, 0.9042970000, 1.5770000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243117, 0.0040573275, 0.0115577979, 0.0329238129, 0.0937875421, 0.2671653825");
                    values("0.0055020900, 0.0082098400, 0.0167799000, 0.0413161000, 0.1112100000, 0.3103120000, 0.8774810000", \
                        "0.0086097700, 0.0110309000, 0.0178019000, 0.0413162000, 0.1112120000, 0.3103120000, 0.8774810000", \
                        "0.0137547000, 0.0174450000, 0.0252474000, 0.0442209000, 0.1112170000, 0.3103170000, 0.8774830000", \
                        "0.0227758000, 0.0279042000, 0.0392925000, 0.0616105000, 0.1167230000, 0.3103330000, 0.8774910000", \
                        "0.0404031000, 0.0473918000, 0.0629138000, 0.0949913000, 0.1550110000, 0.3182950000, 0.8775410000", \
                        "0.0766563000, 0.0859151000, 0.1072080000, 0.1509530000, 0.2375760000, 0.3962180000, 0.8854610000", \
                        "0.1568760000, 0.1672210000, 0.1948240000, 0.2550720000, 0.3734410000, 0.6026790000, 1.0354100000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243117, 0.0040573275, 0.0115577979, 0.0329238129, 0.0937875421, 0.2671653825");
                    values("0.0086078300, 0.0136247000, 0.0279130000, 0.0686174000, 0.1845690000, 0.5148720000, 1.4557800000", \
                        "0.0112321000, 0.0150480000, 0.0279633000, 0.0686205000, 0.1845720000, 0.5148730000, 1.4557800000", \
                        "0.0171337000, 0.0218667000, 0.0324812000, 0.0689517000, 0.1845770000, 0.5148790000, 1.4557900000", \
                        "0.0259017000, 0.0326851000, 0.0473612000, 0.0787158000, 0.1848260000, 0.5149030000, 1.4557800000", \
                        "0.0422802000, 0.0507466000, 0.0712936000, 0.1129350000, 0.2035080000, 0.5148850000, 1.4558500000", \
                        "0.0775538000, 0.0872805000, 0.1121600000, 0.1700950000, 0.2820000000, 0.5461370000, 1.4558700000", \
                        "0.1577250000, 0.1675370000, 0.1958180000, 0.2663050000, 0.4241050000, 0.7181200000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
