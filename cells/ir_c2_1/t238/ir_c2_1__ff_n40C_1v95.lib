library ("ir_t238_ir_c2_1__ff_n40C_1v95") {
    /* ir_c2_1, template t238, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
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
        area : 10.9480000000;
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
            capacitance : 0.0025556205;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025033179;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026079231;
        }
        pin ("B") {
            capacitance : 0.0031909615;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0030533333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0033285897;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0212251650, 0.0199306103, 0.0166762242, 0.0083463001, -0.0129374687, -0.0665715482, -0.2004978871", \
                        "0.0210898350, 0.0197952803, 0.0165362142, 0.0082076551, -0.0130753337, -0.0667092182, -0.2006349721", \
                        "0.0209712750, 0.0196732103, 0.0164082942, 0.0080731051, -0.0132081287, -0.0668375282, -0.2007625021", \
                        "0.0208784550, 0.0195698603, 0.0162885642, 0.0079469401, -0.0133183037, -0.0669283982, -0.2008366021", \
                        "0.0211163550, 0.0197773403, 0.0164478792, 0.0080734951, -0.0131712737, -0.0667333982, -0.2006127421", \
                        "0.0229271250, 0.0215364353, 0.0181162992, 0.0096422701, -0.0116413037, -0.0651782732, -0.1990229071", \
                        "0.0282621300, 0.0268211303, 0.0233023242, 0.0146976451, -0.0066643187, -0.0601716482, -0.1939349671");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0132844530, 0.0148241843, 0.0185950242, 0.0277250101, 0.0498283513, 0.1040598868, 0.2383716479", \
                        "0.0130858260, 0.0146206628, 0.0183805242, 0.0275021251, 0.0496165813, 0.1038623518, 0.2381824979", \
                        "0.0128211330, 0.0143370353, 0.0180632592, 0.0271585351, 0.0493071163, 0.1036187968, 0.2379796979", \
                        "0.0125943675, 0.0140860313, 0.0177680292, 0.0268200151, 0.0489884863, 0.1033947418, 0.2378295479", \
                        "0.0128706045, 0.0143335448, 0.0179628342, 0.0269395501, 0.0490592713, 0.1035162268, 0.2380849979", \
                        "0.0145579785, 0.0159937943, 0.0195692442, 0.0284609401, 0.0504952513, 0.1049555218, 0.2396293979", \
                        "0.0191733750, 0.0205973153, 0.0241542792, 0.0330280351, 0.0550923763, 0.1097174218, 0.2446447979");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0215044050, 0.0202178453, 0.0169462992, 0.0084929401, -0.0130486187, -0.0669395132, -0.2010298471", \
                        "0.0210742350, 0.0197800703, 0.0164950692, 0.0080397601, -0.0134988737, -0.0673924982, -0.2014943371", \
                        "0.0207152400, 0.0194062553, 0.0160990242, 0.0076329901, -0.0138992087, -0.0677897132, -0.2018968171", \
                        "0.0206072100, 0.0192765803, 0.0159416592, 0.0074810851, -0.0139988537, -0.0678610832, -0.2019633121", \
                        "0.0210087150, 0.0196433753, 0.0162665292, 0.0078129751, -0.0135620537, -0.0673187882, -0.2013937171", \
                        "0.0230803950, 0.0216546053, 0.0181708992, 0.0096100951, -0.0117701987, -0.0654393782, -0.1994606821", \
                        "0.0287541150, 0.0272782103, 0.0236831592, 0.0149571901, -0.0065307437, -0.0601626782, -0.1940938921");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0142015965, 0.0157417763, 0.0195027492, 0.0285617551, 0.0504410413, 0.1043750068, 0.2384691479", \
                        "0.0140204805, 0.0155491553, 0.0192874692, 0.0283347751, 0.0502661263, 0.1042371418, 0.2383326479", \
                        "0.0135519540, 0.0150486488, 0.0187363992, 0.0277661551, 0.0498098263, 0.1039345018, 0.2380908479", \
                        "0.0130089570, 0.0144859178, 0.0181434042, 0.0271499551, 0.0492570013, 0.1035651718, 0.2378392979", \
                        "0.0131125800, 0.0145652828, 0.0181732392, 0.0271150501, 0.0491858263, 0.1035856468, 0.2380537979", \
                        "0.0149189235, 0.0163462178, 0.0199042542, 0.0287649451, 0.0507544063, 0.1051622218, 0.2397775979", \
                        "0.0200857800, 0.0215021153, 0.0250425042, 0.0338827201, 0.0558977263, 0.1104701218, 0.2453409479");
                }
                related_pin : "B";
            }
            max_capacitance : 0.1180544916;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.1294230000, 0.1343120000, 0.1450530000, 0.1670230000, 0.2112860000, 0.3077110000, 0.5387120000", \
                        "0.1333170000, 0.1382000000, 0.1489360000, 0.1709100000, 0.2151800000, 0.3116220000, 0.5426440000", \
                        "0.1423530000, 0.1472250000, 0.1579380000, 0.1798980000, 0.2241820000, 0.3206500000, 0.5517060000", \
                        "0.1628750000, 0.1677240000, 0.1783990000, 0.2003340000, 0.2446290000, 0.3411330000, 0.5722850000", \
                        "0.2076790000, 0.2126190000, 0.2234940000, 0.2458090000, 0.2904620000, 0.3871170000, 0.6182330000", \
                        "0.2940700000, 0.2993770000, 0.3110820000, 0.3349560000, 0.3817050000, 0.4796980000, 0.7109580000", \
                        "0.4615750000, 0.4674950000, 0.4805830000, 0.5072160000, 0.5577840000, 0.6587550000, 0.8908670000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0748721000, 0.0817634000, 0.0985379000, 0.1390910000, 0.2373590000, 0.4785950000, 1.0761800000", \
                        "0.0781679000, 0.0850426000, 0.1017810000, 0.1423030000, 0.2406070000, 0.4818970000, 1.0795200000", \
                        "0.0849720000, 0.0917727000, 0.1083790000, 0.1487970000, 0.2472260000, 0.4887690000, 1.0865600000", \
                        "0.0960569000, 0.1027800000, 0.1192290000, 0.1594230000, 0.2578860000, 0.4998000000, 1.0979800000", \
                        "0.1051450000, 0.1118440000, 0.1281030000, 0.1679500000, 0.2661720000, 0.5082180000, 1.1068000000", \
                        "0.0975517000, 0.1045980000, 0.1210540000, 0.1605600000, 0.2582320000, 0.5001510000, 1.0990400000", \
                        "0.0360288000, 0.0444187000, 0.0629190000, 0.1034960000, 0.2011350000, 0.4434190000, 1.0430000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0334002000, 0.0367251000, 0.0445716000, 0.0629134000, 0.1073480000, 0.2216210000, 0.5166660000", \
                        "0.0334011000, 0.0367261000, 0.0445732000, 0.0629154000, 0.1073560000, 0.2216240000, 0.5166700000", \
                        "0.0334061000, 0.0367335000, 0.0445829000, 0.0629246000, 0.1073570000, 0.2216300000, 0.5166730000", \
                        "0.0334511000, 0.0367876000, 0.0446457000, 0.0629740000, 0.1073830000, 0.2216350000, 0.5166830000", \
                        "0.0356189000, 0.0389172000, 0.0466595000, 0.0645787000, 0.1082710000, 0.2219160000, 0.5167060000", \
                        "0.0415825000, 0.0449655000, 0.0528170000, 0.0706688000, 0.1132480000, 0.2245140000, 0.5172840000", \
                        "0.0504695000, 0.0541257000, 0.0624689000, 0.0806856000, 0.1220280000, 0.2295890000, 0.5189580000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0429150000, 0.0518995000, 0.0745020000, 0.1312260000, 0.2726930000, 0.6245760000, 1.4994900000", \
                        "0.0429126000, 0.0518986000, 0.0745012000, 0.1312260000, 0.2726950000, 0.6245740000, 1.4994900000", \
                        "0.0429237000, 0.0519054000, 0.0745010000, 0.1312190000, 0.2726890000, 0.6245760000, 1.4994900000", \
                        "0.0434774000, 0.0523124000, 0.0747033000, 0.1312580000, 0.2726790000, 0.6245720000, 1.4995000000", \
                        "0.0454632000, 0.0538549000, 0.0755635000, 0.1315480000, 0.2727940000, 0.6245780000, 1.4995100000", \
                        "0.0511581000, 0.0587225000, 0.0787593000, 0.1327460000, 0.2731250000, 0.6248210000, 1.4995800000", \
                        "0.0615790000, 0.0689365000, 0.0875711000, 0.1376300000, 0.2745480000, 0.6256990000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.1333190000, 0.1383470000, 0.1492530000, 0.1712240000, 0.2152100000, 0.3112490000, 0.5418910000", \
                        "0.1347210000, 0.1396840000, 0.1505160000, 0.1724510000, 0.2164470000, 0.3125030000, 0.5431530000", \
                        "0.1427570000, 0.1476210000, 0.1582980000, 0.1801040000, 0.2240520000, 0.3200870000, 0.5507250000", \
                        "0.1673400000, 0.1721370000, 0.1826940000, 0.2043970000, 0.2483300000, 0.3443760000, 0.5750410000", \
                        "0.2249160000, 0.2298030000, 0.2406380000, 0.2627840000, 0.3071750000, 0.4034770000, 0.6341760000", \
                        "0.3249870000, 0.3304640000, 0.3424470000, 0.3664230000, 0.4128770000, 0.5108860000, 0.7422860000", \
                        "0.5066090000, 0.5128050000, 0.5264290000, 0.5538240000, 0.6043050000, 0.7042050000, 0.9361570000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0742710000, 0.0811632000, 0.0979059000, 0.1381860000, 0.2355760000, 0.4756300000, 1.0723600000", \
                        "0.0774607000, 0.0843111000, 0.1009640000, 0.1412060000, 0.2387700000, 0.4789580000, 1.0756700000", \
                        "0.0846149000, 0.0913394000, 0.1077870000, 0.1479320000, 0.2459160000, 0.4866860000, 1.0836300000", \
                        "0.0954926000, 0.1020710000, 0.1185850000, 0.1586060000, 0.2568130000, 0.4983360000, 1.0959000000", \
                        "0.1042190000, 0.1107780000, 0.1267930000, 0.1662360000, 0.2639560000, 0.5058420000, 1.1040800000", \
                        "0.0964687000, 0.1032600000, 0.1193060000, 0.1583950000, 0.2556050000, 0.4967290000, 1.0954900000", \
                        "0.0359745000, 0.0440421000, 0.0618333000, 0.1015550000, 0.1987350000, 0.4406030000, 1.0394200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0334087000, 0.0367430000, 0.0446285000, 0.0630681000, 0.1075600000, 0.2217350000, 0.5166900000", \
                        "0.0334080000, 0.0367439000, 0.0446305000, 0.0630697000, 0.1075590000, 0.2217320000, 0.5166830000", \
                        "0.0334191000, 0.0367591000, 0.0446489000, 0.0630785000, 0.1075580000, 0.2217410000, 0.5166860000", \
                        "0.0334940000, 0.0368504000, 0.0447508000, 0.0631449000, 0.1075730000, 0.2217410000, 0.5167030000", \
                        "0.0365214000, 0.0397434000, 0.0472973000, 0.0650331000, 0.1084930000, 0.2220090000, 0.5167350000", \
                        "0.0456714000, 0.0488861000, 0.0562009000, 0.0728358000, 0.1141650000, 0.2254540000, 0.5179050000", \
                        "0.0565874000, 0.0602116000, 0.0683063000, 0.0854031000, 0.1240810000, 0.2297590000, 0.5199480000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012430505, 0.0030903489, 0.0076829191, 0.0191005121, 0.0474858005, 0.1180544916");
                    values("0.0429209000, 0.0519058000, 0.0745093000, 0.1312350000, 0.2727040000, 0.6245880000, 1.4995100000", \
                        "0.0429199000, 0.0519065000, 0.0745103000, 0.1312340000, 0.2727020000, 0.6245810000, 1.4995000000", \
                        "0.0429720000, 0.0519438000, 0.0745229000, 0.1312270000, 0.2726930000, 0.6245800000, 1.4995000000", \
                        "0.0433127000, 0.0522109000, 0.0747033000, 0.1314040000, 0.2726780000, 0.6245690000, 1.4994900000", \
                        "0.0449190000, 0.0532441000, 0.0748070000, 0.1304860000, 0.2723870000, 0.6246250000, 1.4995100000", \
                        "0.0504824000, 0.0579590000, 0.0779409000, 0.1320060000, 0.2720690000, 0.6240140000, 1.4994200000", \
                        "0.0606128000, 0.0678434000, 0.0863139000, 0.1364390000, 0.2739160000, 0.6246760000, 1.4989800000");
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
