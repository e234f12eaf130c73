library ("ir_t272_ir_inv_1__ss_100C_1v60") {
    /* ir_inv_1, template t272, corner ss_100C_1v60: section ss of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 100.0 C, VDD 1.6 V; */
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
            value : 0.0019376320;
            when : "!A";
        }
        leakage_power () {
            value : 0.0177350400;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0098363360;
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
            capacitance : 0.0027876094;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0026806562;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028945625;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442605, 0.0030963682, 0.0077053770, 0.0191749918, 0.0477173683, 0.1187456691");
                    values("-0.0020550928, -0.0029198070, -0.0051927577, -0.0110284297, -0.0256795351, -0.0622008234, -0.1531115236", \
                        "-0.0022538880, -0.0030919878, -0.0053113273, -0.0110922777, -0.0257059655, -0.0622117322, -0.1531160436", \
                        "-0.0024887200, -0.0033204294, -0.0055034937, -0.0112094073, -0.0257645303, -0.0622359770, -0.1531260916", \
                        "-0.0026624800, -0.0035311494, -0.0057358633, -0.0114027657, -0.0258780631, -0.0622913274, -0.1531492212", \
                        "-0.0026974560, -0.0036169734, -0.0059012233, -0.0116196665, -0.0260557799, -0.0623917530, -0.1531992676", \
                        "-0.0024502400, -0.0034319814, -0.0058248393, -0.0116885785, -0.0262204695, -0.0625348202, -0.1532783812", \
                        "-0.0015119696, -0.0025878838, -0.0051515817, -0.0112648505, -0.0260756343, -0.0625747770, -0.1533486212");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442605, 0.0030963682, 0.0077053770, 0.0191749918, 0.0477173683, 0.1187456691");
                    values("0.0069003840, 0.0079765786, 0.0104917847, 0.0164983975, 0.0312360105, 0.0677953686, 0.1587159436", \
                        "0.0067043680, 0.0077730906, 0.0103188567, 0.0163894375, 0.0311825705, 0.0677707286, 0.1587047436", \
                        "0.0065600800, 0.0075920346, 0.0101115767, 0.0162164775, 0.0310796905, 0.0677176086, 0.1586807436", \
                        "0.0065047680, 0.0074968346, 0.0099544247, 0.0160161575, 0.0309124905, 0.0676240086, 0.1586263436", \
                        "0.0065810080, 0.0075374106, 0.0099292407, 0.0158977575, 0.0307308905, 0.0674723286, 0.1585479436", \
                        "0.0069211200, 0.0078389786, 0.0101579447, 0.0160084775, 0.0306926505, 0.0673339286, 0.1584263436", \
                        "0.0079180480, 0.0087734426, 0.0109842167, 0.0166643175, 0.0311070505, 0.0674756886, 0.1583847436");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1187456691;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442605, 0.0030963682, 0.0077053770, 0.0191749918, 0.0477173683, 0.1187456691");
                    values("0.0182370000, 0.0218104000, 0.0302519000, 0.0506076000, 0.1007680000, 0.2253250000, 0.5351670000", \
                        "0.0238512000, 0.0274933000, 0.0360918000, 0.0566196000, 0.1068720000, 0.2314790000, 0.5413420000", \
                        "0.0361657000, 0.0408557000, 0.0498713000, 0.0705762000, 0.1210070000, 0.2456730000, 0.5555790000", \
                        "0.0554926000, 0.0633280000, 0.0781215000, 0.1031640000, 0.1537080000, 0.2785190000, 0.5884160000", \
                        "0.0849988000, 0.0981221000, 0.1228250000, 0.1644030000, 0.2295240000, 0.3544210000, 0.6643680000", \
                        "0.1287180000, 0.1506380000, 0.1919310000, 0.2612470000, 0.3687600000, 0.5301190000, 0.8398010000", \
                        "0.1919620000, 0.2277370000, 0.2958090000, 0.4110770000, 0.5898880000, 0.8552630000, 1.2460400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442605, 0.0030963682, 0.0077053770, 0.0191749918, 0.0477173683, 0.1187456691");
                    values("0.0279577000, 0.0349478000, 0.0513347000, 0.0904903000, 0.1865170000, 0.4246580000, 1.0168900000", \
                        "0.0329720000, 0.0398812000, 0.0564005000, 0.0959073000, 0.1922270000, 0.4305370000, 1.0228500000", \
                        "0.0462847000, 0.0529010000, 0.0691809000, 0.1088180000, 0.2055310000, 0.4441110000, 1.0365800000", \
                        "0.0693745000, 0.0801749000, 0.1003970000, 0.1397750000, 0.2366080000, 0.4755910000, 1.0682600000", \
                        "0.1003650000, 0.1188980000, 0.1534240000, 0.2106470000, 0.3094880000, 0.5485530000, 1.1416100000", \
                        "0.1374980000, 0.1682540000, 0.2265790000, 0.3240210000, 0.4724880000, 0.7180700000, 1.3110800000", \
                        "0.1767890000, 0.2242110000, 0.3173030000, 0.4790760000, 0.7307140000, 1.0973000000, 1.7033400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442605, 0.0030963682, 0.0077053770, 0.0191749918, 0.0477173683, 0.1187456691");
                    values("0.0101130000, 0.0144416000, 0.0252141000, 0.0520190000, 0.1187270000, 0.2847290000, 0.6978320000", \
                        "0.0101129000, 0.0144416000, 0.0252140000, 0.0520200000, 0.1187330000, 0.2847310000, 0.6978330000", \
                        "0.0147155000, 0.0176391000, 0.0263644000, 0.0520218000, 0.1187300000, 0.2847430000, 0.6978360000", \
                        "0.0255678000, 0.0301069000, 0.0389787000, 0.0581429000, 0.1188710000, 0.2847380000, 0.6978510000", \
                        "0.0461277000, 0.0532778000, 0.0667492000, 0.0903594000, 0.1365970000, 0.2853230000, 0.6978750000", \
                        "0.0843997000, 0.0961493000, 0.1177450000, 0.1540660000, 0.2133800000, 0.3272650000, 0.6987330000", \
                        "0.1548410000, 0.1747010000, 0.2108130000, 0.2697020000, 0.3615040000, 0.5063470000, 0.7904220000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442605, 0.0030963682, 0.0077053770, 0.0191749918, 0.0477173683, 0.1187456691");
                    values("0.0224088000, 0.0315772000, 0.0543946000, 0.1111770000, 0.2524810000, 0.6041180000, 1.4791700000", \
                        "0.0224084000, 0.0315776000, 0.0543953000, 0.1111780000, 0.2524810000, 0.6041180000, 1.4791700000", \
                        "0.0249289000, 0.0326061000, 0.0543953000, 0.1111770000, 0.2524810000, 0.6041210000, 1.4791800000", \
                        "0.0413586000, 0.0480921000, 0.0631927000, 0.1123290000, 0.2524840000, 0.6041200000, 1.4791800000", \
                        "0.0703638000, 0.0814629000, 0.1021120000, 0.1396850000, 0.2571790000, 0.6041200000, 1.4792000000", \
                        "0.1191280000, 0.1384490000, 0.1733140000, 0.2297810000, 0.3241680000, 0.6151310000, 1.4791800000", \
                        "0.1961150000, 0.2289520000, 0.2901910000, 0.3884000000, 0.5328240000, 0.7673240000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
