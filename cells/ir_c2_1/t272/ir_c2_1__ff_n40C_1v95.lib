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
        area : 11.2608000000;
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
            capacitance : 0.0026090077;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025556154;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026624000;
        }
        pin ("B") {
            capacitance : 0.0030971897;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029716769;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032227026;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0209681550, 0.0196784072, 0.0164268812, 0.0080965891, -0.0132062639, -0.0669020537, -0.2010041741", \
                        "0.0208334100, 0.0195378122, 0.0162853112, 0.0079557991, -0.0133466639, -0.0670414787, -0.2011434041", \
                        "0.0207111450, 0.0194184722, 0.0161560262, 0.0078222241, -0.0134790689, -0.0671693987, -0.2012748341", \
                        "0.0206259300, 0.0193166822, 0.0160384412, 0.0076976191, -0.0135859289, -0.0672575387, -0.2013411341", \
                        "0.0208679250, 0.0195270872, 0.0161967812, 0.0078210541, -0.0134381189, -0.0670617587, -0.2011162991", \
                        "0.0226868850, 0.0212926172, 0.0178677362, 0.0093894391, -0.0119106839, -0.0655062437, -0.1995280241", \
                        "0.0280345650, 0.0265886222, 0.0230623412, 0.0144492991, -0.0069290189, -0.0604927937, -0.1944311141");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0128139765, 0.0143597042, 0.0181358612, 0.0272748391, 0.0493969261, 0.1036819963, 0.2381611759", \
                        "0.0126144915, 0.0141524387, 0.0179164862, 0.0270480541, 0.0491810611, 0.1034809513, 0.2379681259", \
                        "0.0123443190, 0.0138624347, 0.0175922012, 0.0266972491, 0.0488647711, 0.1032317413, 0.2377614259", \
                        "0.0121190160, 0.0136116452, 0.0172969712, 0.0263565841, 0.0485451661, 0.1030084663, 0.2376132259", \
                        "0.0124152405, 0.0138772937, 0.0175083512, 0.0264911341, 0.0486305761, 0.1031447713, 0.2378862259", \
                        "0.0141394110, 0.0155744177, 0.0191496662, 0.0280464541, 0.0500987311, 0.1046152663, 0.2394618259", \
                        "0.0187843500, 0.0202070522, 0.0237623912, 0.0326373391, 0.0547153561, 0.1093939363, 0.2444908759");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0207351300, 0.0194572772, 0.0162075062, 0.0078294391, -0.0135927539, -0.0674201687, -0.2016127691", \
                        "0.0203324550, 0.0190460222, 0.0157863062, 0.0074060941, -0.0140182439, -0.0678499487, -0.2020544441", \
                        "0.0199875000, 0.0186860522, 0.0154064462, 0.0070139491, -0.0144066839, -0.0682335137, -0.2024415191", \
                        "0.0198939000, 0.0185741222, 0.0152664362, 0.0068669191, -0.0145176389, -0.0683150237, -0.2025052841", \
                        "0.0203737950, 0.0190117022, 0.0156461012, 0.0072218191, -0.0140991689, -0.0678062687, -0.2019557741", \
                        "0.0225158700, 0.0210888422, 0.0176054612, 0.0090526741, -0.0123114089, -0.0659678087, -0.2000638841", \
                        "0.0282383400, 0.0267580772, 0.0231567212, 0.0144260941, -0.0070641539, -0.0607178237, -0.1947495491");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0136244745, 0.0151719572, 0.0189492062, 0.0280669291, 0.0500922961, 0.1042352113, 0.2386077259", \
                        "0.0134505150, 0.0149861417, 0.0187440662, 0.0278516491, 0.0499115311, 0.1040848663, 0.2384614759", \
                        "0.0130456755, 0.0145505702, 0.0182628062, 0.0273401641, 0.0494704411, 0.1037676013, 0.2382040759", \
                        "0.0126061455, 0.0140890247, 0.0177573662, 0.0267902641, 0.0489546661, 0.1033902763, 0.2379310759", \
                        "0.0127833810, 0.0142379852, 0.0178533062, 0.0268095691, 0.0489176161, 0.1034113363, 0.2381241259", \
                        "0.0146434665, 0.0160712192, 0.0196320962, 0.0285017791, 0.0505189561, 0.1050025363, 0.2398245259", \
                        "0.0198601650, 0.0212756522, 0.0248155862, 0.0336597241, 0.0556923061, 0.1103279863, 0.2453859259");
                }
                related_pin : "B";
            }
            max_capacitance : 0.1181918601;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.1276730000, 0.1326220000, 0.1434590000, 0.1655140000, 0.2098070000, 0.3062860000, 0.5375640000", \
                        "0.1315600000, 0.1365090000, 0.1473390000, 0.1693960000, 0.2136970000, 0.3101930000, 0.5414920000", \
                        "0.1406400000, 0.1455720000, 0.1563760000, 0.1784170000, 0.2227320000, 0.3192580000, 0.5505910000", \
                        "0.1612020000, 0.1661100000, 0.1768730000, 0.1988870000, 0.2432140000, 0.3397780000, 0.5712140000", \
                        "0.2058670000, 0.2108630000, 0.2218330000, 0.2442420000, 0.2889450000, 0.3856630000, 0.6170640000", \
                        "0.2919090000, 0.2972730000, 0.3090750000, 0.3330570000, 0.3798590000, 0.4779090000, 0.7094420000", \
                        "0.4590150000, 0.4649900000, 0.4781800000, 0.5049300000, 0.5555710000, 0.6565840000, 0.8889570000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0734092000, 0.0803221000, 0.0971304000, 0.1377340000, 0.2360860000, 0.4775610000, 1.0759000000", \
                        "0.0766987000, 0.0835948000, 0.1003650000, 0.1409340000, 0.2393240000, 0.4808560000, 1.0792300000", \
                        "0.0834980000, 0.0903165000, 0.1069490000, 0.1474090000, 0.2459260000, 0.4877170000, 1.0862500000", \
                        "0.0945315000, 0.1012630000, 0.1177450000, 0.1579750000, 0.2565270000, 0.4986960000, 1.0976300000", \
                        "0.1035160000, 0.1102440000, 0.1265290000, 0.1664040000, 0.2647050000, 0.5070070000, 1.1063300000", \
                        "0.0956847000, 0.1028060000, 0.1193350000, 0.1588800000, 0.2566300000, 0.4987920000, 1.0984400000", \
                        "0.0336997000, 0.0422153000, 0.0608918000, 0.1015880000, 0.1993190000, 0.4418540000, 1.0421900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0326381000, 0.0359787000, 0.0438422000, 0.0622026000, 0.1066870000, 0.2211410000, 0.5166420000", \
                        "0.0326418000, 0.0359797000, 0.0438428000, 0.0622054000, 0.1066940000, 0.2211440000, 0.5166450000", \
                        "0.0326476000, 0.0359853000, 0.0438531000, 0.0622134000, 0.1066990000, 0.2211560000, 0.5166470000", \
                        "0.0326928000, 0.0360419000, 0.0439178000, 0.0622663000, 0.1067200000, 0.2211570000, 0.5166530000", \
                        "0.0349017000, 0.0382100000, 0.0459737000, 0.0639146000, 0.1076380000, 0.2214320000, 0.5166870000", \
                        "0.0408605000, 0.0442584000, 0.0521313000, 0.0700031000, 0.1126030000, 0.2240410000, 0.5172460000", \
                        "0.0496819000, 0.0533643000, 0.0617507000, 0.0800081000, 0.1213640000, 0.2290680000, 0.5188940000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0412639000, 0.0502389000, 0.0728374000, 0.1295930000, 0.2711880000, 0.6234550000, 1.4995000000", \
                        "0.0412623000, 0.0502372000, 0.0728368000, 0.1295930000, 0.2711880000, 0.6234540000, 1.4995000000", \
                        "0.0412745000, 0.0502457000, 0.0728356000, 0.1295860000, 0.2711830000, 0.6234570000, 1.4995000000", \
                        "0.0418554000, 0.0506666000, 0.0730436000, 0.1296310000, 0.2711720000, 0.6234530000, 1.4995100000", \
                        "0.0439247000, 0.0522660000, 0.0739234000, 0.1299000000, 0.2712770000, 0.6234660000, 1.4995200000", \
                        "0.0497553000, 0.0572667000, 0.0772078000, 0.1311330000, 0.2716080000, 0.6236840000, 1.4995900000", \
                        "0.0601519000, 0.0675182000, 0.0861147000, 0.1360970000, 0.2730610000, 0.6245780000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.1309190000, 0.1359700000, 0.1469360000, 0.1690350000, 0.2131910000, 0.3094300000, 0.5404560000", \
                        "0.1324550000, 0.1374550000, 0.1483540000, 0.1704130000, 0.2145670000, 0.3108130000, 0.5418410000", \
                        "0.1405530000, 0.1454750000, 0.1562520000, 0.1782010000, 0.2223080000, 0.3185360000, 0.5495550000", \
                        "0.1651260000, 0.1699970000, 0.1806800000, 0.2025450000, 0.2466430000, 0.3428970000, 0.5739660000", \
                        "0.2227200000, 0.2276760000, 0.2385930000, 0.2608540000, 0.3053600000, 0.4018580000, 0.6329840000", \
                        "0.3223910000, 0.3279380000, 0.3400350000, 0.3641320000, 0.4106630000, 0.5088320000, 0.7406380000", \
                        "0.5036770000, 0.5099410000, 0.5236760000, 0.5511960000, 0.6017310000, 0.7016810000, 0.9340130000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0725602000, 0.0794795000, 0.0962946000, 0.1368190000, 0.2347970000, 0.4757150000, 1.0736400000", \
                        "0.0757767000, 0.0826635000, 0.0994042000, 0.1398790000, 0.2379750000, 0.4790000000, 1.0769300000", \
                        "0.0831398000, 0.0899139000, 0.1064590000, 0.1467950000, 0.2451660000, 0.4866530000, 1.0848100000", \
                        "0.0943192000, 0.1009990000, 0.1175330000, 0.1576540000, 0.2560940000, 0.4981570000, 1.0968800000", \
                        "0.1026460000, 0.1092610000, 0.1253870000, 0.1650860000, 0.2632770000, 0.5055250000, 1.1047700000", \
                        "0.0945345000, 0.1013960000, 0.1175250000, 0.1567370000, 0.2542660000, 0.4962240000, 1.0959200000", \
                        "0.0334679000, 0.0416555000, 0.0596123000, 0.0994511000, 0.1968220000, 0.4392040000, 1.0394000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0326388000, 0.0359812000, 0.0438556000, 0.0622570000, 0.1067730000, 0.2211910000, 0.5166550000", \
                        "0.0326404000, 0.0359802000, 0.0438574000, 0.0622608000, 0.1067770000, 0.2211880000, 0.5166500000", \
                        "0.0326503000, 0.0359923000, 0.0438747000, 0.0622725000, 0.1067810000, 0.2212010000, 0.5166510000", \
                        "0.0327077000, 0.0360653000, 0.0439660000, 0.0623424000, 0.1068050000, 0.2212060000, 0.5166690000", \
                        "0.0357614000, 0.0389856000, 0.0465273000, 0.0642329000, 0.1077380000, 0.2214810000, 0.5166960000", \
                        "0.0449484000, 0.0481866000, 0.0555184000, 0.0721376000, 0.1134780000, 0.2249530000, 0.5178770000", \
                        "0.0557747000, 0.0594291000, 0.0675663000, 0.0846914000, 0.1233470000, 0.2292080000, 0.5199850000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012432914, 0.0030915470, 0.0076873877, 0.0191153262, 0.0475318415, 0.1181918601");
                    values("0.0412700000, 0.0502439000, 0.0728420000, 0.1295980000, 0.2711920000, 0.6234620000, 1.4995200000", \
                        "0.0412684000, 0.0502434000, 0.0728417000, 0.1295970000, 0.2711930000, 0.6234580000, 1.4995100000", \
                        "0.0413025000, 0.0502652000, 0.0728465000, 0.1295880000, 0.2711840000, 0.6234560000, 1.4995100000", \
                        "0.0419170000, 0.0507639000, 0.0731770000, 0.1297620000, 0.2711720000, 0.6234540000, 1.4995100000", \
                        "0.0435947000, 0.0519399000, 0.0736140000, 0.1295960000, 0.2713070000, 0.6235010000, 1.4995200000", \
                        "0.0491432000, 0.0565898000, 0.0765464000, 0.1307380000, 0.2713060000, 0.6235920000, 1.4996200000", \
                        "0.0592120000, 0.0664494000, 0.0848941000, 0.1350170000, 0.2727510000, 0.6243050000, 1.4998400000");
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
