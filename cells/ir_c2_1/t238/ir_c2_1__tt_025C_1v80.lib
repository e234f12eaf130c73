library ("ir_t238_ir_c2_1__tt_025C_1v80") {
    /* ir_c2_1, template t238, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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
            value : 0.0206686800;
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
            value : 0.0208081800;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0364064400;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0076788000;
            when : "A&B&Y";
        }
        area : 10.9480000000;
        cell_leakage_power : 0.0246219300;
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
            capacitance : 0.0024689139;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024248278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025130000;
        }
        pin ("B") {
            capacitance : 0.0030130833;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029394778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030866889;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0178428600, 0.0168646591, 0.0145135423, 0.0087774914, -0.0051639604, -0.0385091767, -0.1174077901", \
                        "0.0177535800, 0.0167771791, 0.0144246223, 0.0086876714, -0.0052514404, -0.0385971967, -0.1174967101", \
                        "0.0176585400, 0.0166797991, 0.0143250823, 0.0085883114, -0.0053531404, -0.0386990767, -0.1175989501", \
                        "0.0175743000, 0.0165910591, 0.0142286023, 0.0084849914, -0.0054548404, -0.0387953767, -0.1176918301", \
                        "0.0174690000, 0.0164727991, 0.0140912623, 0.0083386514, -0.0055797604, -0.0388884367, -0.1177656301", \
                        "0.0174868200, 0.0164672191, 0.0140484223, 0.0082661114, -0.0056361004, -0.0388909567, -0.1177213501", \
                        "0.0184838400, 0.0174314791, 0.0149590423, 0.0091121114, -0.0048194404, -0.0380424367, -0.1168256701");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0114742800, 0.0126729811, 0.0154454023, 0.0217986914, 0.0363551996, 0.0701406233, 0.1492310699", \
                        "0.0113308200, 0.0125285491, 0.0153005023, 0.0216532514, 0.0362174996, 0.0700076033, 0.1491050699", \
                        "0.0111587220, 0.0123508891, 0.0151131223, 0.0214590314, 0.0360338996, 0.0698452433, 0.1489664699", \
                        "0.0109092240, 0.0120876031, 0.0148271023, 0.0211604114, 0.0357611996, 0.0696290633, 0.1488152699", \
                        "0.0106729200, 0.0118342171, 0.0145445023, 0.0208470314, 0.0354584396, 0.0694015433, 0.1487054699", \
                        "0.0107184960, 0.0118604611, 0.0145365823, 0.0207908714, 0.0353698796, 0.0693439433, 0.1487504699", \
                        "0.0116046360, 0.0127269091, 0.0153667423, 0.0215654114, 0.0360808796, 0.0700328033, 0.1495028699");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0181153800, 0.0171434791, 0.0147804823, 0.0089569514, -0.0051906004, -0.0387721567, -0.1178462701", \
                        "0.0178743600, 0.0169020991, 0.0145378423, 0.0087162914, -0.0054237004, -0.0390043567, -0.1180826101", \
                        "0.0175602600, 0.0165797191, 0.0142050223, 0.0083827514, -0.0057541804, -0.0393324967, -0.1184143501", \
                        "0.0172828800, 0.0162877591, 0.0138927223, 0.0080621714, -0.0060549604, -0.0396190567, -0.1187043301", \
                        "0.0170948880, 0.0160793371, 0.0136576423, 0.0078308714, -0.0062130004, -0.0397020367, -0.1187594101", \
                        "0.0172132200, 0.0161757991, 0.0137255023, 0.0078938714, -0.0060736804, -0.0394323967, -0.1184094901", \
                        "0.0184761000, 0.0174041191, 0.0148980223, 0.0090055514, -0.0049740604, -0.0382515967, -0.1171314901");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0122154120, 0.0134137171, 0.0161769223, 0.0224646914, 0.0368402996, 0.0703865033, 0.1492922699", \
                        "0.0121103460, 0.0133066171, 0.0160691023, 0.0223703714, 0.0367762196, 0.0703328633, 0.1492328699", \
                        "0.0118924920, 0.0130747051, 0.0158127823, 0.0221072114, 0.0365683196, 0.0701861633, 0.1491104699", \
                        "0.0113564160, 0.0125195131, 0.0152312023, 0.0215214914, 0.0360698996, 0.0698412833, 0.1488638699", \
                        "0.0108345780, 0.0119838871, 0.0146723023, 0.0209399114, 0.0355117196, 0.0694100033, 0.1486226699", \
                        "0.0107778240, 0.0119102491, 0.0145682623, 0.0207930314, 0.0353329796, 0.0692688833, 0.1486316699", \
                        "0.0118743480, 0.0129886831, 0.0156129823, 0.0217850114, 0.0362659196, 0.0701786033, 0.1496126699");
                }
                related_pin : "B";
            }
            max_capacitance : 0.0849053889;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.2063600000, 0.2130340000, 0.2268540000, 0.2538120000, 0.3056260000, 0.4115820000, 0.6483100000", \
                        "0.2108150000, 0.2174920000, 0.2313180000, 0.2582930000, 0.3101140000, 0.4160790000, 0.6528180000", \
                        "0.2212930000, 0.2279570000, 0.2417730000, 0.2687480000, 0.3205980000, 0.4266030000, 0.6633940000", \
                        "0.2442800000, 0.2509180000, 0.2647030000, 0.2916500000, 0.3435120000, 0.4495610000, 0.6864170000", \
                        "0.2957190000, 0.3023200000, 0.3160660000, 0.3430240000, 0.3949810000, 0.5011220000, 0.7380410000", \
                        "0.3952180000, 0.4023440000, 0.4171010000, 0.4457120000, 0.4996480000, 0.6070960000, 0.8441690000", \
                        "0.5633380000, 0.5714830000, 0.5882920000, 0.6204380000, 0.6791930000, 0.7910330000, 1.0298000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.1160240000, 0.1248470000, 0.1449850000, 0.1907230000, 0.2953160000, 0.5380200000, 1.1067100000", \
                        "0.1205340000, 0.1293540000, 0.1494910000, 0.1952410000, 0.2998630000, 0.5425700000, 1.1112400000", \
                        "0.1297150000, 0.1385020000, 0.1585800000, 0.2042900000, 0.3089800000, 0.5518060000, 1.1205300000", \
                        "0.1489860000, 0.1576860000, 0.1776230000, 0.2232390000, 0.3280980000, 0.5712800000, 1.1402800000", \
                        "0.1828750000, 0.1915780000, 0.2114450000, 0.2569480000, 0.3617980000, 0.6053650000, 1.1748300000", \
                        "0.2269600000, 0.2358630000, 0.2558810000, 0.3011810000, 0.4058160000, 0.6495400000, 1.2193800000", \
                        "0.2666770000, 0.2764760000, 0.2975780000, 0.3433160000, 0.4474550000, 0.6907950000, 1.2609800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0476267000, 0.0521142000, 0.0622107000, 0.0847168000, 0.1359570000, 0.2585480000, 0.5576560000", \
                        "0.0476270000, 0.0521144000, 0.0622106000, 0.0847164000, 0.1359600000, 0.2585510000, 0.5576590000", \
                        "0.0476294000, 0.0521177000, 0.0622147000, 0.0847187000, 0.1359600000, 0.2585540000, 0.5576660000", \
                        "0.0476473000, 0.0521414000, 0.0622457000, 0.0847481000, 0.1359750000, 0.2585590000, 0.5576890000", \
                        "0.0479166000, 0.0524152000, 0.0625117000, 0.0849611000, 0.1360850000, 0.2585980000, 0.5576830000", \
                        "0.0544156000, 0.0589146000, 0.0689142000, 0.0908935000, 0.1407040000, 0.2608850000, 0.5581110000", \
                        "0.0670242000, 0.0717368000, 0.0820613000, 0.1041900000, 0.1529960000, 0.2697460000, 0.5620570000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0611033000, 0.0722521000, 0.0988277000, 0.1622050000, 0.3123970000, 0.6663690000, 1.4995300000", \
                        "0.0611022000, 0.0722509000, 0.0988264000, 0.1622030000, 0.3123980000, 0.6663670000, 1.4995200000", \
                        "0.0611064000, 0.0722564000, 0.0988310000, 0.1622040000, 0.3123950000, 0.6663730000, 1.4995300000", \
                        "0.0612144000, 0.0723386000, 0.0988715000, 0.1622020000, 0.3123820000, 0.6663630000, 1.4995300000", \
                        "0.0627602000, 0.0736251000, 0.0997756000, 0.1625920000, 0.3124590000, 0.6663470000, 1.4995200000", \
                        "0.0671018000, 0.0773462000, 0.1023680000, 0.1638830000, 0.3129780000, 0.6666060000, 1.4995200000", \
                        "0.0788142000, 0.0878396000, 0.1103220000, 0.1681480000, 0.3143300000, 0.6671990000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.2139640000, 0.2207970000, 0.2347710000, 0.2616420000, 0.3129760000, 0.4183030000, 0.6544310000", \
                        "0.2155650000, 0.2223690000, 0.2363310000, 0.2632360000, 0.3146250000, 0.4199940000, 0.6561440000", \
                        "0.2227730000, 0.2294740000, 0.2433070000, 0.2701240000, 0.3215050000, 0.4268730000, 0.6630190000", \
                        "0.2459190000, 0.2525060000, 0.2661620000, 0.2928200000, 0.3441620000, 0.4495280000, 0.6856440000", \
                        "0.3067960000, 0.3133070000, 0.3268760000, 0.3535430000, 0.4050720000, 0.5106040000, 0.7467910000", \
                        "0.4300090000, 0.4370250000, 0.4515350000, 0.4797560000, 0.5334100000, 0.6406840000, 0.8771710000", \
                        "0.6216770000, 0.6300650000, 0.6471640000, 0.6791390000, 0.7367440000, 0.8472110000, 1.0861200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.1159920000, 0.1248180000, 0.1449020000, 0.1902430000, 0.2936870000, 0.5348630000, 1.1023800000", \
                        "0.1202230000, 0.1290340000, 0.1491110000, 0.1945340000, 0.2981460000, 0.5393520000, 1.1067700000", \
                        "0.1300680000, 0.1387930000, 0.1587180000, 0.2040890000, 0.3080400000, 0.5495880000, 1.1170300000", \
                        "0.1518300000, 0.1604330000, 0.1801800000, 0.2255030000, 0.3299950000, 0.5725150000, 1.1404700000", \
                        "0.1870800000, 0.1956410000, 0.2152520000, 0.2606400000, 0.3652540000, 0.6085230000, 1.1773900000", \
                        "0.2306980000, 0.2393550000, 0.2589620000, 0.3037690000, 0.4078800000, 0.6512800000, 1.2208800000", \
                        "0.2692250000, 0.2786450000, 0.2989700000, 0.3437000000, 0.4471270000, 0.6899190000, 1.2594800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0476342000, 0.0521317000, 0.0622712000, 0.0848996000, 0.1362520000, 0.2587560000, 0.5577090000", \
                        "0.0476327000, 0.0521307000, 0.0622692000, 0.0848941000, 0.1362490000, 0.2587530000, 0.5577070000", \
                        "0.0476383000, 0.0521379000, 0.0622772000, 0.0848943000, 0.1362430000, 0.2587550000, 0.5577130000", \
                        "0.0476759000, 0.0521883000, 0.0623400000, 0.0849388000, 0.1362460000, 0.2587500000, 0.5577350000", \
                        "0.0480097000, 0.0525434000, 0.0626981000, 0.0852080000, 0.1363470000, 0.2587590000, 0.5577250000", \
                        "0.0560170000, 0.0602322000, 0.0697925000, 0.0914043000, 0.1413160000, 0.2614480000, 0.5581990000", \
                        "0.0734828000, 0.0777651000, 0.0870046000, 0.1069150000, 0.1531560000, 0.2693470000, 0.5635870000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011766055, 0.0027688011, 0.0065155732, 0.0153325188, 0.0360806523, 0.0849053889");
                    values("0.0611112000, 0.0722609000, 0.0988412000, 0.1622260000, 0.3124220000, 0.6664020000, 1.4995800000", \
                        "0.0611098000, 0.0722597000, 0.0988385000, 0.1622200000, 0.3124170000, 0.6663920000, 1.4995600000", \
                        "0.0611249000, 0.0722775000, 0.0988533000, 0.1622200000, 0.3124080000, 0.6663820000, 1.4995400000", \
                        "0.0613554000, 0.0724523000, 0.0989397000, 0.1622230000, 0.3123820000, 0.6663620000, 1.4995300000", \
                        "0.0622316000, 0.0730706000, 0.0995865000, 0.1626500000, 0.3126510000, 0.6663410000, 1.4995100000", \
                        "0.0668083000, 0.0768850000, 0.1017190000, 0.1630610000, 0.3121170000, 0.6664780000, 1.4995200000", \
                        "0.0789943000, 0.0876340000, 0.1095780000, 0.1671480000, 0.3135710000, 0.6660460000, 1.4996100000");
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
