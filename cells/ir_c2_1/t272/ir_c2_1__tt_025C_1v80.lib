library ("ir_t272_ir_c2_1__tt_025C_1v80") {
    /* ir_c2_1, template t272, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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

    cell ("ir_c2_1") {
        leakage_power () {
            value : 0.0206688600;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0207905400;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 0.0413789400;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 0.0208090800;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0364064400;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0076788720;
            when : "A&B&Y";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0246221220;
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
            capacitance : 0.0025880528;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025405500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026355556;
        }
        pin ("B") {
            capacitance : 0.0029295222;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028642278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029948167;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0188895600, 0.0179100003, 0.0155600627, 0.0098298875, -0.0041134642, -0.0375020774, -0.1165344787", \
                        "0.0187972200, 0.0178189203, 0.0154670027, 0.0097384475, -0.0042027442, -0.0375904574, -0.1166268187", \
                        "0.0186928200, 0.0177123603, 0.0153595427, 0.0096286475, -0.0043132642, -0.0377002574, -0.1167382387", \
                        "0.0185963400, 0.0176112003, 0.0152488427, 0.0095111075, -0.0044299042, -0.0378111374, -0.1168440787", \
                        "0.0184937400, 0.0174951003, 0.0151118627, 0.0093599075, -0.0045640042, -0.0379128374, -0.1169234587", \
                        "0.0185536800, 0.0175300203, 0.0151068227, 0.0093192275, -0.0045938842, -0.0378870974, -0.1168469587", \
                        "0.0196088400, 0.0185511603, 0.0160705427, 0.0102141875, -0.0037322242, -0.0369955574, -0.1159032187");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0108085320, 0.0120064683, 0.0147837227, 0.0211520675, 0.0357455558, 0.0695912626, 0.1488145013", \
                        "0.0106603740, 0.0118579323, 0.0146345027, 0.0210048275, 0.0356058758, 0.0694582426, 0.1486903013", \
                        "0.0105007680, 0.0116934843, 0.0144590027, 0.0208199675, 0.0354287558, 0.0693041626, 0.1485607013", \
                        "0.0102769020, 0.0114546783, 0.0141962027, 0.0205371875, 0.0351639758, 0.0690973426, 0.1484149013", \
                        "0.0100625580, 0.0112229283, 0.0139330427, 0.0202382075, 0.0348666158, 0.0688658626, 0.1483069013", \
                        "0.0101372040, 0.0112777023, 0.0139524827, 0.0202074275, 0.0347976758, 0.0688187026, 0.1483609013", \
                        "0.0110716380, 0.0121918323, 0.0148290827, 0.0210262475, 0.0355507958, 0.0695415826, 0.1491403013");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0191496600, 0.0181771203, 0.0158370827, 0.0101029475, -0.0038875642, -0.0373515974, -0.1164451987", \
                        "0.0188992800, 0.0179274603, 0.0155841827, 0.0098522075, -0.0041357842, -0.0376003574, -0.1167052987", \
                        "0.0185538600, 0.0175762803, 0.0152258027, 0.0094878875, -0.0045001042, -0.0379641374, -0.1170717787", \
                        "0.0182386800, 0.0172512003, 0.0148839827, 0.0091296875, -0.0048552442, -0.0383064974, -0.1174092787", \
                        "0.0180750600, 0.0170681403, 0.0146690627, 0.0088913675, -0.0050658442, -0.0384629174, -0.1175305987", \
                        "0.0182669400, 0.0172314003, 0.0147862427, 0.0089711075, -0.0049605442, -0.0382701374, -0.1172584387", \
                        "0.0195822000, 0.0185054403, 0.0159926027, 0.0100961075, -0.0038807242, -0.0371552174, -0.1160760187");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0114488280, 0.0126487803, 0.0154302827, 0.0218011475, 0.0363627758, 0.0701399026, 0.1492987013", \
                        "0.0113555700, 0.0125549463, 0.0153361427, 0.0217120475, 0.0362900558, 0.0700779826, 0.1492393013", \
                        "0.0111610620, 0.0123532203, 0.0151170827, 0.0214778675, 0.0360783758, 0.0699068026, 0.1490953013", \
                        "0.0107358120, 0.0119066943, 0.0146368427, 0.0209632475, 0.0355905758, 0.0695228626, 0.1488181013", \
                        "0.0102891960, 0.0114417183, 0.0141382427, 0.0204259475, 0.0350453558, 0.0690527026, 0.1484959013", \
                        "0.0102736080, 0.0114066003, 0.0140675027, 0.0203021075, 0.0348711158, 0.0688831426, 0.1484347013", \
                        "0.0113981220, 0.0125110983, 0.0151341827, 0.0213092075, 0.0358074758, 0.0697766626, 0.1493653013");
                }
                related_pin : "B";
            }
            max_capacitance : 0.0850280856;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.2154260000, 0.2225710000, 0.2372570000, 0.2655170000, 0.3189260000, 0.4262570000, 0.6637000000", \
                        "0.2197910000, 0.2269380000, 0.2416340000, 0.2699110000, 0.3233320000, 0.4306760000, 0.6681320000", \
                        "0.2297230000, 0.2368570000, 0.2515390000, 0.2798140000, 0.3332580000, 0.4406330000, 0.6781310000", \
                        "0.2519910000, 0.2590980000, 0.2737350000, 0.3019830000, 0.3554300000, 0.4628350000, 0.7003710000", \
                        "0.3031430000, 0.3102040000, 0.3247810000, 0.3530160000, 0.4065460000, 0.5140460000, 0.7516470000", \
                        "0.4046600000, 0.4122370000, 0.4278040000, 0.4576460000, 0.5131240000, 0.6219500000, 0.8597740000", \
                        "0.5777420000, 0.5863600000, 0.6040180000, 0.6374730000, 0.6979250000, 0.8115000000, 1.0514100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.1178120000, 0.1267290000, 0.1470030000, 0.1929200000, 0.2977880000, 0.5409480000, 1.1106300000", \
                        "0.1221070000, 0.1310220000, 0.1512910000, 0.1972170000, 0.3021100000, 0.5452710000, 1.1149200000", \
                        "0.1310480000, 0.1399320000, 0.1601390000, 0.2060080000, 0.3109510000, 0.5542200000, 1.1239200000", \
                        "0.1503740000, 0.1591700000, 0.1792240000, 0.2249560000, 0.3300200000, 0.5736340000, 1.1436000000", \
                        "0.1851070000, 0.1939340000, 0.2139530000, 0.2595740000, 0.3645750000, 0.6085490000, 1.1790000000", \
                        "0.2312490000, 0.2403310000, 0.2605890000, 0.3060770000, 0.4108540000, 0.6549520000, 1.2257700000", \
                        "0.2749920000, 0.2850640000, 0.3065460000, 0.3526410000, 0.4569710000, 0.7006370000, 1.2717700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0487910000, 0.0534353000, 0.0637858000, 0.0865768000, 0.1378500000, 0.2598100000, 0.5581630000", \
                        "0.0487905000, 0.0534349000, 0.0637845000, 0.0865751000, 0.1378500000, 0.2598110000, 0.5581640000", \
                        "0.0487920000, 0.0534374000, 0.0637879000, 0.0865775000, 0.1378520000, 0.2598250000, 0.5581650000", \
                        "0.0488067000, 0.0534586000, 0.0638190000, 0.0866084000, 0.1378680000, 0.2598280000, 0.5581730000", \
                        "0.0490206000, 0.0536867000, 0.0640562000, 0.0868106000, 0.1379760000, 0.2598570000, 0.5581970000", \
                        "0.0553503000, 0.0600112000, 0.0702851000, 0.0925861000, 0.1424820000, 0.2621220000, 0.5586500000", \
                        "0.0678813000, 0.0727821000, 0.0834311000, 0.1059880000, 0.1550780000, 0.2714800000, 0.5630120000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0588219000, 0.0698728000, 0.0962908000, 0.1595320000, 0.3098050000, 0.6642710000, 1.4988000000", \
                        "0.0588175000, 0.0698684000, 0.0962855000, 0.1595240000, 0.3097950000, 0.6642520000, 1.4987600000", \
                        "0.0588212000, 0.0698736000, 0.0962915000, 0.1595250000, 0.3097900000, 0.6642500000, 1.4987600000", \
                        "0.0589385000, 0.0699683000, 0.0963455000, 0.1595320000, 0.3097800000, 0.6642400000, 1.4987600000", \
                        "0.0606249000, 0.0713896000, 0.0973705000, 0.1599930000, 0.3098710000, 0.6642250000, 1.4987500000", \
                        "0.0652054000, 0.0753533000, 0.1001820000, 0.1614350000, 0.3104490000, 0.6645110000, 1.4987500000", \
                        "0.0770803000, 0.0860523000, 0.1083770000, 0.1659300000, 0.3118970000, 0.6651020000, 1.4992600000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.2276280000, 0.2348680000, 0.2496820000, 0.2780170000, 0.3313090000, 0.4383910000, 0.6755640000", \
                        "0.2291190000, 0.2363460000, 0.2511550000, 0.2795100000, 0.3328340000, 0.4399350000, 0.6771090000", \
                        "0.2358390000, 0.2430000000, 0.2577230000, 0.2860100000, 0.3393170000, 0.4464170000, 0.6835880000", \
                        "0.2582860000, 0.2653730000, 0.2799690000, 0.3081270000, 0.3613900000, 0.4684970000, 0.7056600000", \
                        "0.3187620000, 0.3257760000, 0.3402630000, 0.3683560000, 0.4217050000, 0.5289580000, 0.7662310000", \
                        "0.4453760000, 0.4529020000, 0.4683380000, 0.4979820000, 0.5534820000, 0.6621270000, 0.8997280000", \
                        "0.6425770000, 0.6515820000, 0.6698420000, 0.7037070000, 0.7637770000, 0.8766400000, 1.1171300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.1200610000, 0.1289960000, 0.1493100000, 0.1952570000, 0.2999480000, 0.5427020000, 1.1120200000", \
                        "0.1243840000, 0.1333100000, 0.1536130000, 0.1995850000, 0.3043550000, 0.5471230000, 1.1163700000", \
                        "0.1343150000, 0.1431950000, 0.1633930000, 0.2092590000, 0.3141490000, 0.5571170000, 1.1264000000", \
                        "0.1569150000, 0.1656650000, 0.1856370000, 0.2312770000, 0.3363370000, 0.5799370000, 1.1496700000", \
                        "0.1948370000, 0.2036260000, 0.2236240000, 0.2693550000, 0.3742750000, 0.6182910000, 1.1887500000", \
                        "0.2417380000, 0.2506720000, 0.2706770000, 0.3159230000, 0.4207170000, 0.6651600000, 1.2360200000", \
                        "0.2850920000, 0.2950750000, 0.3161870000, 0.3615860000, 0.4654360000, 0.7090800000, 1.2807600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0487970000, 0.0534381000, 0.0637844000, 0.0865918000, 0.1379090000, 0.2598760000, 0.5582070000", \
                        "0.0487881000, 0.0534293000, 0.0637757000, 0.0865817000, 0.1379010000, 0.2598620000, 0.5581820000", \
                        "0.0487893000, 0.0534323000, 0.0637815000, 0.0865866000, 0.1379000000, 0.2598630000, 0.5581840000", \
                        "0.0488077000, 0.0534616000, 0.0638283000, 0.0866353000, 0.1379220000, 0.2598680000, 0.5582070000", \
                        "0.0489982000, 0.0536822000, 0.0640828000, 0.0868687000, 0.1380420000, 0.2599040000, 0.5582050000", \
                        "0.0569645000, 0.0613824000, 0.0712709000, 0.0932519000, 0.1429460000, 0.2623100000, 0.5586450000", \
                        "0.0751698000, 0.0797562000, 0.0895315000, 0.1101060000, 0.1565920000, 0.2719500000, 0.5647720000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768887, 0.0027701342, 0.0065202794, 0.0153472866, 0.0361240972, 0.0850280856");
                    values("0.0588339000, 0.0698846000, 0.0963037000, 0.1595510000, 0.3098370000, 0.6643150000, 1.4988600000", \
                        "0.0588245000, 0.0698747000, 0.0962916000, 0.1595340000, 0.3098140000, 0.6642840000, 1.4988200000", \
                        "0.0588249000, 0.0698780000, 0.0962962000, 0.1595290000, 0.3097960000, 0.6642600000, 1.4987800000", \
                        "0.0589669000, 0.0699940000, 0.0963624000, 0.1595350000, 0.3097770000, 0.6642380000, 1.4987600000", \
                        "0.0608147000, 0.0717514000, 0.0977568000, 0.1603720000, 0.3099480000, 0.6642200000, 1.4987500000", \
                        "0.0657782000, 0.0757076000, 0.1003090000, 0.1615290000, 0.3108830000, 0.6650510000, 1.4987500000", \
                        "0.0791634000, 0.0876881000, 0.1092090000, 0.1659600000, 0.3119210000, 0.6654450000, 1.5000000000");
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
