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
            capacitance : 0.0027568469;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0026493437;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028643500;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442655, 0.0030963931, 0.0077054701, 0.0191753007, 0.0477183290, 0.1187485380");
                    values("-0.0020353920, -0.0028974726, -0.0051713976, -0.0110078913, -0.0256593801, -0.0621815699, -0.1530947543", \
                        "-0.0022389920, -0.0030712262, -0.0052905768, -0.0110718689, -0.0256857849, -0.0621924691, -0.1530992599", \
                        "-0.0024691040, -0.0033002278, -0.0054821944, -0.0111883441, -0.0257442569, -0.0622166419, -0.1531092775", \
                        "-0.0026409920, -0.0035092998, -0.0057156392, -0.0113815665, -0.0258574809, -0.0622717971, -0.1531323399", \
                        "-0.0026743200, -0.0035941318, -0.0058778472, -0.0115986177, -0.0260345481, -0.0623719107, -0.1531821127", \
                        "-0.0024255360, -0.0034078758, -0.0058010792, -0.0116648417, -0.0261984329, -0.0625142131, -0.1532610951", \
                        "-0.0014857584, -0.0025622486, -0.0051267816, -0.0112408801, -0.0260526489, -0.0625534179, -0.1533301831");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442655, 0.0030963931, 0.0077054701, 0.0191753007, 0.0477183290, 0.1187485380");
                    values("0.0068461600, 0.0079225242, 0.0104378968, 0.0164445183, 0.0311823351, 0.0677424589, 0.1586642713", \
                        "0.0066509760, 0.0077197722, 0.0102646968, 0.0163369983, 0.0311287351, 0.0677178189, 0.1586546713", \
                        "0.0065075680, 0.0075392602, 0.0100588408, 0.0161640383, 0.0310263351, 0.0676648589, 0.1586290713", \
                        "0.0064532320, 0.0074453562, 0.0099026488, 0.0159635583, 0.0308602551, 0.0675715789, 0.1585762713", \
                        "0.0065302560, 0.0074865562, 0.0098780888, 0.0158462783, 0.0306789751, 0.0674205389, 0.1584978713", \
                        "0.0068710880, 0.0077887962, 0.0101074808, 0.0159576383, 0.0306413751, 0.0672826189, 0.1583778713", \
                        "0.0078688960, 0.0087239162, 0.0109341688, 0.0166141183, 0.0310565751, 0.0674250189, 0.1583362713");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1187485380;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442655, 0.0030963931, 0.0077054701, 0.0191753007, 0.0477183290, 0.1187485380");
                    values("0.0181678000, 0.0217422000, 0.0301841000, 0.0505397000, 0.1007010000, 0.2252610000, 0.5351110000", \
                        "0.0237831000, 0.0274258000, 0.0360247000, 0.0565522000, 0.1068060000, 0.2314150000, 0.5412860000", \
                        "0.0360749000, 0.0407783000, 0.0498055000, 0.0705098000, 0.1209400000, 0.2456090000, 0.5555230000", \
                        "0.0553501000, 0.0632081000, 0.0780300000, 0.1030990000, 0.1536430000, 0.2784550000, 0.5883600000", \
                        "0.0847702000, 0.0979330000, 0.1226820000, 0.1643040000, 0.2294560000, 0.3543590000, 0.6643130000", \
                        "0.1283470000, 0.1503320000, 0.1917040000, 0.2610920000, 0.3686600000, 0.5300540000, 0.8397470000", \
                        "0.1913720000, 0.2272460000, 0.2954450000, 0.4108320000, 0.5897250000, 0.8551550000, 1.2459800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442655, 0.0030963931, 0.0077054701, 0.0191753007, 0.0477183290, 0.1187485380");
                    values("0.0278296000, 0.0348209000, 0.0512085000, 0.0903634000, 0.1863910000, 0.4245360000, 1.0167800000", \
                        "0.0328485000, 0.0397578000, 0.0562765000, 0.0957821000, 0.1921020000, 0.4304150000, 1.0227400000", \
                        "0.0461675000, 0.0527830000, 0.0690608000, 0.1086960000, 0.2054080000, 0.4439910000, 1.0364700000", \
                        "0.0691725000, 0.0800074000, 0.1002700000, 0.1396570000, 0.2364880000, 0.4754730000, 1.0681600000", \
                        "0.1000350000, 0.1186280000, 0.1532250000, 0.2105110000, 0.3093710000, 0.5484380000, 1.1415000000", \
                        "0.1369780000, 0.1678200000, 0.2262580000, 0.3238070000, 0.4723530000, 0.7179600000, 1.3109800000", \
                        "0.1760150000, 0.2235540000, 0.3167990000, 0.4787320000, 0.7304950000, 1.0971700000, 1.7032500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442655, 0.0030963931, 0.0077054701, 0.0191753007, 0.0477183290, 0.1187485380");
                    values("0.0100515000, 0.0143805000, 0.0251535000, 0.0519588000, 0.1186680000, 0.2846740000, 0.6977880000", \
                        "0.0100523000, 0.0143805000, 0.0251539000, 0.0519589000, 0.1186740000, 0.2846760000, 0.6977900000", \
                        "0.0146728000, 0.0176025000, 0.0263150000, 0.0519624000, 0.1186700000, 0.2846890000, 0.6977920000", \
                        "0.0255054000, 0.0300613000, 0.0389475000, 0.0581035000, 0.1188140000, 0.2846840000, 0.6978070000", \
                        "0.0460271000, 0.0532028000, 0.0667026000, 0.0903362000, 0.1365670000, 0.2852710000, 0.6978310000", \
                        "0.0842268000, 0.0960223000, 0.1176620000, 0.1540310000, 0.2133680000, 0.3272290000, 0.6986930000", \
                        "0.1545510000, 0.1744890000, 0.2106760000, 0.2696240000, 0.3614880000, 0.5063820000, 0.7903420000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012442655, 0.0030963931, 0.0077054701, 0.0191753007, 0.0477183290, 0.1187485380");
                    values("0.0222809000, 0.0314498000, 0.0542679000, 0.1110510000, 0.2523570000, 0.6040020000, 1.4790800000", \
                        "0.0222809000, 0.0314494000, 0.0542674000, 0.1110510000, 0.2523580000, 0.6040030000, 1.4790800000", \
                        "0.0248378000, 0.0325001000, 0.0542671000, 0.1110510000, 0.2523580000, 0.6040050000, 1.4790800000", \
                        "0.0412578000, 0.0480407000, 0.0631076000, 0.1122140000, 0.2523590000, 0.6040030000, 1.4790900000", \
                        "0.0701989000, 0.0813377000, 0.1020280000, 0.1396110000, 0.2570700000, 0.6040050000, 1.4791000000", \
                        "0.1188290000, 0.1382290000, 0.1731710000, 0.2297000000, 0.3241100000, 0.6150210000, 1.4790900000", \
                        "0.1956230000, 0.2285730000, 0.2899320000, 0.3882670000, 0.5327610000, 0.7672940000, 1.4999100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
