/* Synthetic Liberty written for the tests of the Liberty gates: a two-input C-element
   (statetable, two positive-unate arcs, six leakage states) with made-up figures on the
   table axes of the Library specification, section 7; no simulation. Written once by
   char/liberty.py from tests/char_util.py's synthetic_c2(). */
library ("syn_cells__tt_025C_1v80") {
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

    cell ("syn_c2") {
        leakage_power () {
            value : 0.0207000000;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0209000000;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 0.0414000000;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 0.0208000000;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0364000000;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0077000000;
            when : "A&B&Y";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0246500000;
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
            capacitance : 0.0019050000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018600000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019500000;
        }
        pin ("B") {
            capacitance : 0.0018300000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017800000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018800000;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0092100000, 0.0081090586, 0.0054930271, -0.0007231263, -0.0154938057, -0.0505915513, -0.1339900000", \
                        "0.0092230506, 0.0081221092, 0.0055060777, -0.0007100757, -0.0154807551, -0.0505785007, -0.1339769494", \
                        "0.0092531329, 0.0081521915, 0.0055361600, -0.0006799934, -0.0154506728, -0.0505484184, -0.1339468671", \
                        "0.0093224740, 0.0082215326, 0.0056055011, -0.0006106523, -0.0153813317, -0.0504790773, -0.1338775260", \
                        "0.0094823110, 0.0083813696, 0.0057653381, -0.0004508153, -0.0152214947, -0.0503192403, -0.1337176890", \
                        "0.0098507430, 0.0087498016, 0.0061337701, -8.238329e-05, -0.0148530627, -0.0499508083, -0.1333492570", \
                        "0.0107000000, 0.0095990586, 0.0069830271, 0.0007668737, -0.0140038057, -0.0491015513, -0.1325000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0048200000, 0.0059209414, 0.0085369729, 0.0147531263, 0.0295238057, 0.0646215513, 0.1480200000", \
                        "0.0048461012, 0.0059470426, 0.0085630741, 0.0147792275, 0.0295499069, 0.0646476525, 0.1480461012", \
                        "0.0049062658, 0.0060072072, 0.0086232387, 0.0148393921, 0.0296100715, 0.0647078171, 0.1481062658", \
                        "0.0050449480, 0.0061458894, 0.0087619209, 0.0149780743, 0.0297487537, 0.0648464993, 0.1482449480", \
                        "0.0053646220, 0.0064655634, 0.0090815949, 0.0152977483, 0.0300684277, 0.0651661733, 0.1485646220", \
                        "0.0061014860, 0.0072024274, 0.0098184589, 0.0160346123, 0.0308052917, 0.0659030373, 0.1493014860", \
                        "0.0078000000, 0.0089009414, 0.0115169729, 0.0177331263, 0.0325038057, 0.0676015513, 0.1510000000");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0102100000, 0.0091090586, 0.0064930271, 0.0002768737, -0.0144938057, -0.0495915513, -0.1329900000", \
                        "0.0102230506, 0.0091221092, 0.0065060777, 0.0002899243, -0.0144807551, -0.0495785007, -0.1329769494", \
                        "0.0102531329, 0.0091521915, 0.0065361600, 0.0003200066, -0.0144506728, -0.0495484184, -0.1329468671", \
                        "0.0103224740, 0.0092215326, 0.0066055011, 0.0003893477, -0.0143813317, -0.0494790773, -0.1328775260", \
                        "0.0104823110, 0.0093813696, 0.0067653381, 0.0005491847, -0.0142214947, -0.0493192403, -0.1327176890", \
                        "0.0108507430, 0.0097498016, 0.0071337701, 0.0009176167, -0.0138530627, -0.0489508083, -0.1323492570", \
                        "0.0117000000, 0.0105990586, 0.0079830271, 0.0017668737, -0.0130038057, -0.0481015513, -0.1315000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0052200000, 0.0063209414, 0.0089369729, 0.0151531263, 0.0299238057, 0.0650215513, 0.1484200000", \
                        "0.0052461012, 0.0063470426, 0.0089630741, 0.0151792275, 0.0299499069, 0.0650476525, 0.1484461012", \
                        "0.0053062658, 0.0064072072, 0.0090232387, 0.0152393921, 0.0300100715, 0.0651078171, 0.1485062658", \
                        "0.0054449480, 0.0065458894, 0.0091619209, 0.0153780743, 0.0301487537, 0.0652464993, 0.1486449480", \
                        "0.0057646220, 0.0068655634, 0.0094815949, 0.0156977483, 0.0304684277, 0.0655661733, 0.1489646220", \
                        "0.0065014860, 0.0076024274, 0.0102184589, 0.0164346123, 0.0312052917, 0.0663030373, 0.1497014860", \
                        "0.0082000000, 0.0093009414, 0.0119169729, 0.0181331263, 0.0329038057, 0.0680015513, 0.1514000000");
                }
                related_pin : "B";
            }
            max_capacitance : 0.0900000000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.1045000000, 0.1079404420, 0.1161155404, 0.1355410197, 0.1816993927, 0.2913798477, 0.5520000000", \
                        "0.1071101200, 0.1105505620, 0.1187256604, 0.1381511397, 0.1843095127, 0.2939899677, 0.5546101200", \
                        "0.1131265800, 0.1165670220, 0.1247421204, 0.1441675997, 0.1903259727, 0.3000064277, 0.5606265800", \
                        "0.1269948000, 0.1304352420, 0.1386103404, 0.1580358197, 0.2041941927, 0.3138746477, 0.5744948000", \
                        "0.1589622000, 0.1624026420, 0.1705777404, 0.1900032197, 0.2361615927, 0.3458420477, 0.6064622000", \
                        "0.2326486000, 0.2360890420, 0.2442641404, 0.2636896197, 0.3098479927, 0.4195284477, 0.6801486000", \
                        "0.4025000000, 0.4059404420, 0.4141155404, 0.4335410197, 0.4796993927, 0.5893798477, 0.8500000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0670000000, 0.0752570608, 0.0948772970, 0.1414984472, 0.2522785425, 0.5155116344, 1.1410000000", \
                        "0.0683050600, 0.0765621208, 0.0961823570, 0.1428035072, 0.2535836025, 0.5168166944, 1.1423050600", \
                        "0.0713132900, 0.0795703508, 0.0991905870, 0.1458117372, 0.2565918325, 0.5198249244, 1.1453132900", \
                        "0.0782474000, 0.0865044608, 0.1061246970, 0.1527458472, 0.2635259425, 0.5267590344, 1.1522474000", \
                        "0.0942311000, 0.1024881608, 0.1221083970, 0.1687295472, 0.2795096425, 0.5427427344, 1.1682311000", \
                        "0.1310743000, 0.1393313608, 0.1589515970, 0.2055727472, 0.3163528425, 0.5795859344, 1.2050743000", \
                        "0.2160000000, 0.2242570608, 0.2438772970, 0.2904984472, 0.4012785425, 0.6645116344, 1.2900000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0235000000, 0.0276285304, 0.0374386485, 0.0607492236, 0.1161392712, 0.2477558172, 0.5605000000", \
                        "0.0241525300, 0.0282810604, 0.0380911785, 0.0614017536, 0.1167918012, 0.2484083472, 0.5611525300", \
                        "0.0256566450, 0.0297851754, 0.0395952935, 0.0629058686, 0.1182959162, 0.2499124622, 0.5626566450", \
                        "0.0291237000, 0.0332522304, 0.0430623485, 0.0663729236, 0.1217629712, 0.2533795172, 0.5661237000", \
                        "0.0371155500, 0.0412440804, 0.0510541985, 0.0743647736, 0.1297548212, 0.2613713672, 0.5741155500", \
                        "0.0555371500, 0.0596656804, 0.0694757985, 0.0927863736, 0.1481764212, 0.2797929672, 0.5925371500", \
                        "0.0980000000, 0.1021285304, 0.1119386485, 0.1352492236, 0.1906392712, 0.3222558172, 0.6350000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0385000000, 0.0495094144, 0.0756697294, 0.1378312629, 0.2855380566, 0.6365155126, 1.4705000000", \
                        "0.0391525300, 0.0501619444, 0.0763222594, 0.1384837929, 0.2861905866, 0.6371680426, 1.4711525300", \
                        "0.0406566450, 0.0516660594, 0.0778263744, 0.1399879079, 0.2876947016, 0.6386721576, 1.4726566450", \
                        "0.0441237000, 0.0551331144, 0.0812934294, 0.1434549629, 0.2911617566, 0.6421392126, 1.4761237000", \
                        "0.0521155500, 0.0631249644, 0.0892852794, 0.1514468129, 0.2991536066, 0.6501310626, 1.4841155500", \
                        "0.0705371500, 0.0815465644, 0.1077068794, 0.1698684129, 0.3175752066, 0.6685526626, 1.5025371500", \
                        "0.1130000000, 0.1240094144, 0.1501697294, 0.2123312629, 0.3600380566, 0.7110155126, 1.5450000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.1145000000, 0.1179404420, 0.1261155404, 0.1455410197, 0.1916993927, 0.3013798477, 0.5620000000", \
                        "0.1171101200, 0.1205505620, 0.1287256604, 0.1481511397, 0.1943095127, 0.3039899677, 0.5646101200", \
                        "0.1231265800, 0.1265670220, 0.1347421204, 0.1541675997, 0.2003259727, 0.3100064277, 0.5706265800", \
                        "0.1369948000, 0.1404352420, 0.1486103404, 0.1680358197, 0.2141941927, 0.3238746477, 0.5844948000", \
                        "0.1689622000, 0.1724026420, 0.1805777404, 0.2000032197, 0.2461615927, 0.3558420477, 0.6164622000", \
                        "0.2426486000, 0.2460890420, 0.2542641404, 0.2736896197, 0.3198479927, 0.4295284477, 0.6901486000", \
                        "0.4125000000, 0.4159404420, 0.4241155404, 0.4435410197, 0.4896993927, 0.5993798477, 0.8600000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0730000000, 0.0812570608, 0.1008772970, 0.1474984472, 0.2582785425, 0.5215116344, 1.1470000000", \
                        "0.0743050600, 0.0825621208, 0.1021823570, 0.1488035072, 0.2595836025, 0.5228166944, 1.1483050600", \
                        "0.0773132900, 0.0855703508, 0.1051905870, 0.1518117372, 0.2625918325, 0.5258249244, 1.1513132900", \
                        "0.0842474000, 0.0925044608, 0.1121246970, 0.1587458472, 0.2695259425, 0.5327590344, 1.1582474000", \
                        "0.1002311000, 0.1084881608, 0.1281083970, 0.1747295472, 0.2855096425, 0.5487427344, 1.1742311000", \
                        "0.1370743000, 0.1453313608, 0.1649515970, 0.2115727472, 0.3223528425, 0.5855859344, 1.2110743000", \
                        "0.2220000000, 0.2302570608, 0.2498772970, 0.2964984472, 0.4072785425, 0.6705116344, 1.2960000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0255000000, 0.0296285304, 0.0394386485, 0.0627492236, 0.1181392712, 0.2497558172, 0.5625000000", \
                        "0.0261525300, 0.0302810604, 0.0400911785, 0.0634017536, 0.1187918012, 0.2504083472, 0.5631525300", \
                        "0.0276566450, 0.0317851754, 0.0415952935, 0.0649058686, 0.1202959162, 0.2519124622, 0.5646566450", \
                        "0.0311237000, 0.0352522304, 0.0450623485, 0.0683729236, 0.1237629712, 0.2553795172, 0.5681237000", \
                        "0.0391155500, 0.0432440804, 0.0530541985, 0.0763647736, 0.1317548212, 0.2633713672, 0.5761155500", \
                        "0.0575371500, 0.0616656804, 0.0714757985, 0.0947863736, 0.1501764212, 0.2817929672, 0.5945371500", \
                        "0.1000000000, 0.1041285304, 0.1139386485, 0.1372492236, 0.1926392712, 0.3242558172, 0.6370000000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011880884, 0.0028231081, 0.0067082039, 0.0159398785, 0.0378759695, 0.0900000000");
                    values("0.0415000000, 0.0525094144, 0.0786697294, 0.1408312629, 0.2885380566, 0.6395155126, 1.4735000000", \
                        "0.0421525300, 0.0531619444, 0.0793222594, 0.1414837929, 0.2891905866, 0.6401680426, 1.4741525300", \
                        "0.0436566450, 0.0546660594, 0.0808263744, 0.1429879079, 0.2906947016, 0.6416721576, 1.4756566450", \
                        "0.0471237000, 0.0581331144, 0.0842934294, 0.1464549629, 0.2941617566, 0.6451392126, 1.4791237000", \
                        "0.0551155500, 0.0661249644, 0.0922852794, 0.1544468129, 0.3021536066, 0.6531310626, 1.4871155500", \
                        "0.0735371500, 0.0845465644, 0.1107068794, 0.1728684129, 0.3205752066, 0.6715526626, 1.5055371500", \
                        "0.1160000000, 0.1270094144, 0.1531697294, 0.2153312629, 0.3630380566, 0.7140155126, 1.5480000000");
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
