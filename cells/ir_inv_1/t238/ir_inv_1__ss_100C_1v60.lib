library ("ir_t238_ir_inv_1__ss_100C_1v60") {
    /* ir_inv_1, template t238, corner ss_100C_1v60: section ss of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 100.0 C, VDD 1.6 V; */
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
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
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("ir_inv_1") {
        leakage_power () {
            value : 0.0022439680;
            when : "!A";
        }
        leakage_power () {
            value : 0.0177350400;
            when : "A";
        }
        area : 4.3792000000;
        cell_leakage_power : 0.0099895040;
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
            capacitance : 0.0022772812;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0022207063;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023338562;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442833, 0.0030964821, 0.0077058022, 0.0191764027, 0.0477217571, 0.1187587754");
                    values("-0.0020003152, -0.0028711563, -0.0051553339, -0.0109998332, -0.0256546883, -0.0621811515, -0.1531037637", \
                        "-0.0021897824, -0.0030324795, -0.0052657499, -0.0110583964, -0.0256795939, -0.0621915579, -0.1531079829", \
                        "-0.0024080960, -0.0032486667, -0.0054445627, -0.0111663420, -0.0257353523, -0.0622148683, -0.1531176597", \
                        "-0.0025732480, -0.0034478507, -0.0056634331, -0.0113474188, -0.0258394979, -0.0622655003, -0.1531387109", \
                        "-0.0026140960, -0.0035345067, -0.0058234011, -0.0115533628, -0.0260072371, -0.0623603851, -0.1531857221", \
                        "-0.0024099520, -0.0033863627, -0.0057721051, -0.0116320828, -0.0261705795, -0.0624998075, -0.1532635029", \
                        "-0.0016013008, -0.0026657947, -0.0052063643, -0.0112872252, -0.0260712499, -0.0625616171, -0.1533444213");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442833, 0.0030964821, 0.0077058022, 0.0191764027, 0.0477217571, 0.1187587754");
                    values("0.0065899680, 0.0076224853, 0.0100747429, 0.0160287332, 0.0307382045, 0.0672878309, 0.1582143675", \
                        "0.0064413920, 0.0074855733, 0.0099750309, 0.0159730532, 0.0307089245, 0.0672751909, 0.1582079675", \
                        "0.0063095200, 0.0073357173, 0.0098309029, 0.0158733732, 0.0306590045, 0.0672476709, 0.1581935675", \
                        "0.0062467680, 0.0072391573, 0.0096941669, 0.0157336932, 0.0305647645, 0.0672012709, 0.1581631675", \
                        "0.0063011200, 0.0072585493, 0.0096533989, 0.0156250532, 0.0304406045, 0.0671190309, 0.1581279675", \
                        "0.0065937920, 0.0075112853, 0.0098329829, 0.0156936932, 0.0303937245, 0.0670292709, 0.1580703675", \
                        "0.0074740640, 0.0083285653, 0.0105402789, 0.0162306532, 0.0307041245, 0.0671206309, 0.1580543675");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1187587754;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442833, 0.0030964821, 0.0077058022, 0.0191764027, 0.0477217571, 0.1187587754");
                    values("0.0240888000, 0.0295627000, 0.0425596000, 0.0740217000, 0.1516470000, 0.3444590000, 0.8241200000", \
                        "0.0293696000, 0.0349625000, 0.0481989000, 0.0799093000, 0.1576720000, 0.3505550000, 0.8302470000", \
                        "0.0425322000, 0.0482352000, 0.0615834000, 0.0935921000, 0.1716240000, 0.3646160000, 0.8443710000", \
                        "0.0653184000, 0.0747899000, 0.0927028000, 0.1255940000, 0.2039050000, 0.3971460000, 0.8769460000", \
                        "0.1004170000, 0.1161370000, 0.1457700000, 0.1958430000, 0.2788990000, 0.4722920000, 0.9522770000", \
                        "0.1535960000, 0.1794910000, 0.2284780000, 0.3111820000, 0.4403200000, 0.6463640000, 1.1261800000", \
                        "0.2345420000, 0.2760400000, 0.3554810000, 0.4912840000, 0.7040340000, 1.0225100000, 1.5285300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442833, 0.0030964821, 0.0077058022, 0.0191764027, 0.0477217571, 0.1187587754");
                    values("0.0265326000, 0.0332673000, 0.0492716000, 0.0880916000, 0.1839300000, 0.4220030000, 1.0142700000", \
                        "0.0318000000, 0.0385660000, 0.0547506000, 0.0938099000, 0.1897980000, 0.4279520000, 1.0202500000", \
                        "0.0451668000, 0.0517492000, 0.0678859000, 0.1071480000, 0.2033970000, 0.4416770000, 1.0340500000", \
                        "0.0674470000, 0.0785340000, 0.0990846000, 0.1384510000, 0.2348990000, 0.4734380000, 1.0658700000", \
                        "0.0970202000, 0.1160990000, 0.1513190000, 0.2091600000, 0.3081070000, 0.5468050000, 1.1394800000", \
                        "0.1309760000, 0.1627470000, 0.2224600000, 0.3213000000, 0.4707920000, 0.7166050000, 1.3093200000", \
                        "0.1617180000, 0.2112270000, 0.3073470000, 0.4724500000, 0.7268760000, 1.0952300000, 1.7017300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442833, 0.0030964821, 0.0077058022, 0.0191764027, 0.0477217571, 0.1187587754");
                    values("0.0154003000, 0.0222070000, 0.0391463000, 0.0813020000, 0.1862070000, 0.4472730000, 1.0969500000", \
                        "0.0154001000, 0.0222068000, 0.0391468000, 0.0813017000, 0.1862110000, 0.4472740000, 1.0969500000", \
                        "0.0179694000, 0.0234876000, 0.0391734000, 0.0813023000, 0.1862120000, 0.4472780000, 1.0969600000", \
                        "0.0305069000, 0.0363406000, 0.0481125000, 0.0832346000, 0.1862120000, 0.4472770000, 1.0969700000", \
                        "0.0537607000, 0.0627686000, 0.0798391000, 0.1102550000, 0.1932110000, 0.4472850000, 1.0969900000", \
                        "0.0959206000, 0.1106280000, 0.1377250000, 0.1835740000, 0.2598450000, 0.4642130000, 1.0969900000", \
                        "0.1714040000, 0.1958510000, 0.2407080000, 0.3144820000, 0.4303460000, 0.6172350000, 1.1316000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442833, 0.0030964821, 0.0077058022, 0.0191764027, 0.0477217571, 0.1187587754");
                    values("0.0219484000, 0.0311169000, 0.0539357000, 0.1107210000, 0.2520360000, 0.6037100000, 1.4788700000", \
                        "0.0219487000, 0.0311172000, 0.0539355000, 0.1107210000, 0.2520390000, 0.6037120000, 1.4788800000", \
                        "0.0249099000, 0.0324348000, 0.0539357000, 0.1107210000, 0.2520390000, 0.6037160000, 1.4788800000", \
                        "0.0415467000, 0.0484903000, 0.0632577000, 0.1120640000, 0.2520390000, 0.6037190000, 1.4788900000", \
                        "0.0710598000, 0.0821043000, 0.1026130000, 0.1399430000, 0.2569750000, 0.6037190000, 1.4788900000", \
                        "0.1213270000, 0.1405430000, 0.1750510000, 0.2309200000, 0.3246680000, 0.6149870000, 1.4788800000", \
                        "0.2025060000, 0.2354150000, 0.2961380000, 0.3928510000, 0.5353400000, 0.7682720000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
