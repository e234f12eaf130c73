library ("ir_t272_ir_c2_1__ff_n40C_1v95") {
    /* ir_c2_1, template t272, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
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

    cell ("ir_c2_1") {
        leakage_power () {
            value : 0.0451896900;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0452232300;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 0.0903969300;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 0.0452294700;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0770033550;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0095355780;
            when : "A&B&Y";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0520963755;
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
            capacitance : 0.0026790897;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0026199179;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027382615;
        }
        pin ("B") {
            capacitance : 0.0031002769;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029719282;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032286256;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0223087800, 0.0210059145, 0.0177395538, 0.0094054255, -0.0118973533, -0.0656011532, -0.1997332254", \
                        "0.0221650650, 0.0208608345, 0.0175921338, 0.0092560555, -0.0120445783, -0.0657483782, -0.1998808404", \
                        "0.0220314900, 0.0207233595, 0.0174470538, 0.0091051255, -0.0121927783, -0.0658915082, -0.2000231904", \
                        "0.0219419850, 0.0206227395, 0.0173288838, 0.0089789605, -0.0123072433, -0.0659860832, -0.2001006054", \
                        "0.0222471600, 0.0208959345, 0.0175505988, 0.0091608955, -0.0121046383, -0.0657345332, -0.1998201954", \
                        "0.0241125300, 0.0227086545, 0.0192695238, 0.0107733505, -0.0105378133, -0.0641407982, -0.1981814154", \
                        "0.0294750300, 0.0280200645, 0.0244752438, 0.0158351605, -0.0055699933, -0.0591556232, -0.1931258454");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0125111415, 0.0140488215, 0.0178206738, 0.0269694655, 0.0491177567, 0.1034320618, 0.2379419346", \
                        "0.0123184620, 0.0138530415, 0.0176147538, 0.0267530155, 0.0489102767, 0.1032392068, 0.2377605846", \
                        "0.0120875235, 0.0136017645, 0.0173288838, 0.0264365305, 0.0486127067, 0.1030139818, 0.2375772846", \
                        "0.0118910220, 0.0133803615, 0.0170617338, 0.0261171205, 0.0483038267, 0.1027852468, 0.2374290846", \
                        "0.0121944615, 0.0136547265, 0.0172805238, 0.0262569355, 0.0483919667, 0.1029192118, 0.2376903846", \
                        "0.0139164090, 0.0153484185, 0.0189189138, 0.0278067955, 0.0498493967, 0.1043631868, 0.2392289346", \
                        "0.0186195750, 0.0200379345, 0.0235856538, 0.0324470155, 0.0545019017, 0.1091537518, 0.2442462846");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0225687150, 0.0212765745, 0.0180256188, 0.0096823255, -0.0116818783, -0.0654652382, -0.1996530804", \
                        "0.0221028600, 0.0208042845, 0.0175441638, 0.0091932655, -0.0121715233, -0.0659617082, -0.2001614454", \
                        "0.0216925800, 0.0203834745, 0.0171032688, 0.0087361855, -0.0126289933, -0.0664146932, -0.2006138454", \
                        "0.0215605650, 0.0202337145, 0.0169232838, 0.0085409905, -0.0128015683, -0.0665593832, -0.2007413754", \
                        "0.0220375350, 0.0206695395, 0.0172959288, 0.0088703455, -0.0124308733, -0.0661069832, -0.2002488054", \
                        "0.0241918950, 0.0227560395, 0.0192552888, 0.0106832605, -0.0106840633, -0.0643260482, -0.1984080054", \
                        "0.0299241150, 0.0284358045, 0.0248147388, 0.0160498555, -0.0054715183, -0.0591390482, -0.1931777154");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0133181100, 0.0148585005, 0.0186353838, 0.0277880755, 0.0498969767, 0.1041245068, 0.2385600846", \
                        "0.0131517165, 0.0146856135, 0.0184487688, 0.0275887855, 0.0497199167, 0.1039726018, 0.2384138346", \
                        "0.0127922730, 0.0142990260, 0.0180148938, 0.0271081105, 0.0492838967, 0.1036457818, 0.2381486346", \
                        "0.0123697275, 0.0138517740, 0.0175193988, 0.0265572355, 0.0487367267, 0.1032171718, 0.2378366346", \
                        "0.0125392020, 0.0139917060, 0.0176028588, 0.0265568455, 0.0486708167, 0.1031916268, 0.2379594846", \
                        "0.0143951145, 0.0158193825, 0.0193734588, 0.0282344305, 0.0502444667, 0.1047331018, 0.2395877346", \
                        "0.0196639950, 0.0210735795, 0.0246029688, 0.0334302055, 0.0554345867, 0.1100371018, 0.2450984346");
                }
                related_pin : "B";
            }
            max_capacitance : 0.1182076873;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.1334180000, 0.1385750000, 0.1498440000, 0.1726630000, 0.2179580000, 0.3151700000, 0.5465630000", \
                        "0.1370980000, 0.1422480000, 0.1535120000, 0.1763350000, 0.2216400000, 0.3188670000, 0.5502780000", \
                        "0.1457050000, 0.1508420000, 0.1620790000, 0.1848830000, 0.2301930000, 0.3274400000, 0.5588710000", \
                        "0.1660060000, 0.1711210000, 0.1823140000, 0.2050850000, 0.2504020000, 0.3476770000, 0.5791950000", \
                        "0.2115330000, 0.2167250000, 0.2280980000, 0.2512190000, 0.2968710000, 0.3943210000, 0.6258180000", \
                        "0.2995050000, 0.3050630000, 0.3172550000, 0.3419380000, 0.3897590000, 0.4887010000, 0.7204650000", \
                        "0.4689060000, 0.4750890000, 0.4886650000, 0.5160980000, 0.5677720000, 0.6698240000, 0.9025200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0751757000, 0.0820900000, 0.0988966000, 0.1395340000, 0.2379950000, 0.4796040000, 1.0781000000", \
                        "0.0783966000, 0.0852967000, 0.1020670000, 0.1426660000, 0.2411540000, 0.4828120000, 1.0813300000", \
                        "0.0852430000, 0.0920723000, 0.1087060000, 0.1491720000, 0.2477510000, 0.4896610000, 1.0883400000", \
                        "0.0967459000, 0.1035140000, 0.1199930000, 0.1602130000, 0.2587840000, 0.5010390000, 1.1001200000", \
                        "0.1068110000, 0.1135840000, 0.1299130000, 0.1697950000, 0.2681030000, 0.5104560000, 1.1099200000", \
                        "0.1008140000, 0.1080030000, 0.1246220000, 0.1642060000, 0.2619450000, 0.5041320000, 1.1038900000", \
                        "0.0417048000, 0.0502873000, 0.0690710000, 0.1098550000, 0.2075390000, 0.4500010000, 1.0503800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0340844000, 0.0375256000, 0.0455707000, 0.0641216000, 0.1084940000, 0.2222010000, 0.5168970000", \
                        "0.0340846000, 0.0375264000, 0.0455716000, 0.0641220000, 0.1084990000, 0.2222030000, 0.5168980000", \
                        "0.0340887000, 0.0375326000, 0.0455812000, 0.0641311000, 0.1085040000, 0.2222150000, 0.5168990000", \
                        "0.0341264000, 0.0375812000, 0.0456422000, 0.0641846000, 0.1085280000, 0.2222230000, 0.5169060000", \
                        "0.0362094000, 0.0396220000, 0.0475695000, 0.0657119000, 0.1093720000, 0.2224900000, 0.5169570000", \
                        "0.0421190000, 0.0456196000, 0.0536932000, 0.0718357000, 0.1144880000, 0.2252720000, 0.5175850000", \
                        "0.0511987000, 0.0549709000, 0.0635259000, 0.0820407000, 0.1235560000, 0.2306830000, 0.5194750000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0410674000, 0.0499887000, 0.0725089000, 0.1292080000, 0.2708070000, 0.6231250000, 1.4993100000", \
                        "0.0410651000, 0.0499872000, 0.0725079000, 0.1292070000, 0.2708050000, 0.6231200000, 1.4993000000", \
                        "0.0410797000, 0.0499990000, 0.0725113000, 0.1292020000, 0.2708020000, 0.6231230000, 1.4993000000", \
                        "0.0417023000, 0.0504665000, 0.0727552000, 0.1292470000, 0.2707930000, 0.6231160000, 1.4993100000", \
                        "0.0438465000, 0.0521503000, 0.0737183000, 0.1295880000, 0.2709200000, 0.6231250000, 1.4993200000", \
                        "0.0497000000, 0.0571902000, 0.0770758000, 0.1308760000, 0.2712470000, 0.6233700000, 1.4993900000", \
                        "0.0601032000, 0.0674643000, 0.0860232000, 0.1359110000, 0.2727210000, 0.6242290000, 1.4998200000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.1404650000, 0.1457010000, 0.1570900000, 0.1799920000, 0.2252320000, 0.3223020000, 0.5535440000", \
                        "0.1415780000, 0.1467710000, 0.1581080000, 0.1809770000, 0.2262160000, 0.3232910000, 0.5545280000", \
                        "0.1491400000, 0.1542710000, 0.1654990000, 0.1882660000, 0.2334610000, 0.3305200000, 0.5617520000", \
                        "0.1732320000, 0.1783240000, 0.1894670000, 0.2121460000, 0.2573250000, 0.3544100000, 0.5856750000", \
                        "0.2315530000, 0.2367330000, 0.2480500000, 0.2709640000, 0.3164630000, 0.4137710000, 0.6451040000", \
                        "0.3333210000, 0.3391030000, 0.3516980000, 0.3767660000, 0.4246530000, 0.5239420000, 0.7559350000", \
                        "0.5167030000, 0.5232400000, 0.5375430000, 0.5661910000, 0.6186390000, 0.7202120000, 0.9529970000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0759520000, 0.0828739000, 0.0997037000, 0.1403630000, 0.2386810000, 0.4799640000, 1.0781800000", \
                        "0.0791660000, 0.0860680000, 0.1028440000, 0.1434450000, 0.2418320000, 0.4831930000, 1.0814100000", \
                        "0.0866511000, 0.0934552000, 0.1100410000, 0.1504470000, 0.2489840000, 0.4907590000, 1.0891900000", \
                        "0.0989938000, 0.1058140000, 0.1222910000, 0.1624270000, 0.2609460000, 0.5031960000, 1.1021600000", \
                        "0.1088170000, 0.1155110000, 0.1317280000, 0.1715260000, 0.2698960000, 0.5122380000, 1.1117300000", \
                        "0.1028620000, 0.1099120000, 0.1262610000, 0.1655630000, 0.2631610000, 0.5053810000, 1.1052500000", \
                        "0.0448182000, 0.0533049000, 0.0718095000, 0.1120620000, 0.2094070000, 0.4517490000, 1.0522300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0340911000, 0.0375302000, 0.0455747000, 0.0641423000, 0.1085440000, 0.2222430000, 0.5169230000", \
                        "0.0340834000, 0.0375239000, 0.0455701000, 0.0641398000, 0.1085420000, 0.2222320000, 0.5169030000", \
                        "0.0340886000, 0.0375333000, 0.0455861000, 0.0641551000, 0.1085470000, 0.2222370000, 0.5169050000", \
                        "0.0341307000, 0.0375913000, 0.0456648000, 0.0642265000, 0.1085750000, 0.2222510000, 0.5169220000", \
                        "0.0369202000, 0.0402159000, 0.0479306000, 0.0658471000, 0.1093850000, 0.2225020000, 0.5169500000", \
                        "0.0465167000, 0.0499121000, 0.0575681000, 0.0746189000, 0.1159650000, 0.2264150000, 0.5181320000", \
                        "0.0579367000, 0.0617741000, 0.0703095000, 0.0881161000, 0.1271520000, 0.2317280000, 0.5208340000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012433192, 0.0030916850, 0.0076879024, 0.0191170326, 0.0475371456, 0.1182076873");
                    values("0.0410736000, 0.0499945000, 0.0725141000, 0.1292160000, 0.2708180000, 0.6231430000, 1.4993400000", \
                        "0.0410687000, 0.0499905000, 0.0725110000, 0.1292100000, 0.2708110000, 0.6231270000, 1.4993100000", \
                        "0.0410905000, 0.0500085000, 0.0725178000, 0.1292040000, 0.2708000000, 0.6231190000, 1.4993100000", \
                        "0.0419193000, 0.0506830000, 0.0729514000, 0.1293100000, 0.2707930000, 0.6231190000, 1.4993100000", \
                        "0.0438786000, 0.0521354000, 0.0736737000, 0.1296300000, 0.2711240000, 0.6231440000, 1.4993100000", \
                        "0.0499164000, 0.0572759000, 0.0769784000, 0.1307470000, 0.2712280000, 0.6235590000, 1.4994800000", \
                        "0.0604510000, 0.0677255000, 0.0860951000, 0.1356750000, 0.2725960000, 0.6242170000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
        }
    }
}
