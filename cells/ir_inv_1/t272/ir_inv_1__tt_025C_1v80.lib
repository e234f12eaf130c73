library ("ir_t272_ir_inv_1__tt_025C_1v80") {
    /* ir_inv_1, template t272, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("ir_inv_1") {
        leakage_power () {
            value : 0.0002041218;
            when : "!A";
        }
        leakage_power () {
            value : 0.5019768000;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.2510904609;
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
            capacitance : 0.0022542722;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0022047111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023038333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013515838, 0.0036535573, 0.0098761776, 0.0266969625, 0.0721663621, 0.1950777666");
                    values("-0.0025743780, -0.0038386879, -0.0074257301, -0.0174034023, -0.0446015362, -0.1182404608, -0.3173458084", \
                        "-0.0028225440, -0.0040647877, -0.0075961091, -0.0174958485, -0.0446407636, -0.1182556780, -0.3173514802", \
                        "-0.0030101040, -0.0042934057, -0.0078289589, -0.0176592705, -0.0447234142, -0.1182886126, -0.3173641486", \
                        "-0.0029941200, -0.0043562437, -0.0079922009, -0.0178571157, -0.0448582324, -0.1183535440, -0.3173898328", \
                        "-0.0023387418, -0.0038821993, -0.0077809709, -0.0178875357, -0.0449802868, -0.1184404984, -0.3174293590", \
                        "7.606260e-05, -0.0017649529, -0.0062604281, -0.0171030705, -0.0447152620, -0.1184021008, -0.3174345448", \
                        "0.0066703320, 0.0044769503, -0.0008635529, -0.0133477917, -0.0427507222, -0.1175203258, -0.3170772394");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013515838, 0.0036535573, 0.0098761776, 0.0266969625, 0.0721663621, 0.1950777666");
                    values("0.0080986140, 0.0096097583, 0.0135215971, 0.0237474723, 0.0510783008, 0.1247764934, 0.3239064182", \
                        "0.0079480440, 0.0094209023, 0.0133268371, 0.0236180523, 0.0510140408, 0.1247440934, 0.3238938182", \
                        "0.0079529580, 0.0093627623, 0.0131822971, 0.0234483123, 0.0509011808, 0.1246864934, 0.3238632182", \
                        "0.0082506420, 0.0095946923, 0.0132872371, 0.0233935923, 0.0507836408, 0.1246000934, 0.3238056182", \
                        "0.0092273760, 0.0104822183, 0.0140048971, 0.0238345923, 0.0509193608, 0.1245910934, 0.3237570182", \
                        "0.0118847880, 0.0129845243, 0.0162291571, 0.0256209123, 0.0520805408, 0.1251238934, 0.3239604182", \
                        "0.0186206400, 0.0194781143, 0.0222260371, 0.0308405523, 0.0562102808, 0.1278202934, 0.3253176182");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1950777666;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013515838, 0.0036535573, 0.0098761776, 0.0266969625, 0.0721663621, 0.1950777666");
                    values("0.0139496000, 0.0172992000, 0.0259811000, 0.0488072000, 0.1099740000, 0.2750310000, 0.7210870000", \
                        "0.0183295000, 0.0217485000, 0.0305035000, 0.0534693000, 0.1147290000, 0.2798340000, 0.7259100000", \
                        "0.0247368000, 0.0301370000, 0.0412193000, 0.0643951000, 0.1257630000, 0.2909260000, 0.7370340000", \
                        "0.0320357000, 0.0403917000, 0.0576355000, 0.0893134000, 0.1514500000, 0.3166110000, 0.7627090000", \
                        "0.0387288000, 0.0512721000, 0.0774776000, 0.1263800000, 0.2102920000, 0.3762550000, 0.8220960000", \
                        "0.0402621000, 0.0587874000, 0.0977377000, 0.1715230000, 0.3005880000, 0.5148630000, 0.9598800000", \
                        "0.0248195000, 0.0515063000, 0.1084950000, 0.2177880000, 0.4124160000, 0.7416640000, 1.2809600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013515838, 0.0036535573, 0.0098761776, 0.0266969625, 0.0721663621, 0.1950777666");
                    values("0.0164792000, 0.0211463000, 0.0332764000, 0.0650729000, 0.1500490000, 0.3791760000, 0.9982900000", \
                        "0.0215116000, 0.0260032000, 0.0380465000, 0.0699640000, 0.1550980000, 0.3843240000, 1.0034800000", \
                        "0.0308840000, 0.0371889000, 0.0499569000, 0.0816547000, 0.1668790000, 0.3962210000, 1.0154500000", \
                        "0.0434614000, 0.0534137000, 0.0735116000, 0.1097410000, 0.1945220000, 0.4238360000, 1.0431100000", \
                        "0.0606876000, 0.0754935000, 0.1066020000, 0.1635430000, 0.2597890000, 0.4881950000, 1.1071400000", \
                        "0.0867926000, 0.1074170000, 0.1522370000, 0.2393090000, 0.3891420000, 0.6389540000, 1.2559800000", \
                        "0.1299140000, 0.1579470000, 0.2198470000, 0.3443690000, 0.5735550000, 0.9541640000, 1.6033000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013515838, 0.0036535573, 0.0098761776, 0.0266969625, 0.0721663621, 0.1950777666");
                    values("0.0082778300, 0.0123076000, 0.0232046000, 0.0526581000, 0.1322760000, 0.3475010000, 0.9292910000", \
                        "0.0096224200, 0.0129574000, 0.0232044000, 0.0526588000, 0.1322800000, 0.3475010000, 0.9292920000", \
                        "0.0157100000, 0.0192748000, 0.0271831000, 0.0530876000, 0.1322880000, 0.3475100000, 0.9292940000", \
                        "0.0262051000, 0.0316376000, 0.0427062000, 0.0642224000, 0.1333700000, 0.3475350000, 0.9293170000", \
                        "0.0448833000, 0.0529150000, 0.0696376000, 0.1006950000, 0.1584900000, 0.3488230000, 0.9293770000", \
                        "0.0807546000, 0.0922777000, 0.1165280000, 0.1629200000, 0.2445510000, 0.4000990000, 0.9298610000", \
                        "0.1537990000, 0.1696240000, 0.2042840000, 0.2714320000, 0.3931710000, 0.6013180000, 1.0266800000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013515838, 0.0036535573, 0.0098761776, 0.0266969625, 0.0721663621, 0.1950777666");
                    values("0.0132615000, 0.0195793000, 0.0366575000, 0.0828213000, 0.2076150000, 0.5449510000, 1.4568300000", \
                        "0.0143353000, 0.0198495000, 0.0366574000, 0.0828245000, 0.2076180000, 0.5449530000, 1.4568300000", \
                        "0.0222437000, 0.0262634000, 0.0393111000, 0.0828236000, 0.2076180000, 0.5449580000, 1.4568300000", \
                        "0.0358207000, 0.0426722000, 0.0564822000, 0.0903106000, 0.2076220000, 0.5449630000, 1.4568500000", \
                        "0.0577392000, 0.0688594000, 0.0910342000, 0.1298860000, 0.2232520000, 0.5449640000, 1.4568600000", \
                        "0.0956938000, 0.1116030000, 0.1462190000, 0.2094100000, 0.3116760000, 0.5727850000, 1.4568500000", \
                        "0.1715810000, 0.1917910000, 0.2390030000, 0.3357990000, 0.5019350000, 0.7627240000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
