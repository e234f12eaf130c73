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
        area : 11.2608000000;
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
            capacitance : 0.0025203722;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024758389;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025649056;
        }
        pin ("B") {
            capacitance : 0.0029295806;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028649722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029941889;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0176176800, 0.0166453526, 0.0142967951, 0.0085626857, -0.0053897749, -0.0387790670, -0.1177984398", \
                        "0.0175264200, 0.0165542726, 0.0142075151, 0.0084752057, -0.0054785149, -0.0388683470, -0.1178887998", \
                        "0.0174313800, 0.0164554526, 0.0141070751, 0.0083727857, -0.0055812949, -0.0389718470, -0.1179931998", \
                        "0.0173476800, 0.0163663526, 0.0140098751, 0.0082682057, -0.0056837149, -0.0390679670, -0.1180857198", \
                        "0.0172452600, 0.0162518726, 0.0138732551, 0.0081215057, -0.0058070149, -0.0391585070, -0.1181568198", \
                        "0.0172672200, 0.0162482726, 0.0138311351, 0.0080493257, -0.0058635349, -0.0391597670, -0.1181101998", \
                        "0.0182689200, 0.0172146926, 0.0147413951, 0.0088926257, -0.0050493949, -0.0383125070, -0.1172159598");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0110728080, 0.0122777426, 0.0150556751, 0.0214146857, 0.0359864651, 0.0698118730, 0.1490193402", \
                        "0.0109294920, 0.0121301966, 0.0149069951, 0.0212699657, 0.0358478651, 0.0696772330, 0.1488897402", \
                        "0.0107542080, 0.0119489186, 0.0147161951, 0.0210694457, 0.0356594051, 0.0695114530, 0.1487493402", \
                        "0.0105006060, 0.0116805926, 0.0144240551, 0.0207645257, 0.0353829251, 0.0692913130, 0.1485927402", \
                        "0.0102652380, 0.0114284486, 0.0141412751, 0.0204509657, 0.0350783651, 0.0690607330, 0.1484829402", \
                        "0.0103221900, 0.0114650246, 0.0141434351, 0.0204038057, 0.0349980851, 0.0690144730, 0.1485369402", \
                        "0.0112386600, 0.0123614066, 0.0150027551, 0.0212055257, 0.0357359051, 0.0697294330, 0.1493163402");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0174330000, 0.0164676926, 0.0141203951, 0.0083537057, -0.0056952349, -0.0392089070, -0.1183288998", \
                        "0.0172108800, 0.0162432326, 0.0138986351, 0.0081346457, -0.0059135749, -0.0394277870, -0.1185524598", \
                        "0.0169107840, 0.0159374846, 0.0135834551, 0.0078153257, -0.0062312749, -0.0397445870, -0.1188710598", \
                        "0.0166448520, 0.0156589166, 0.0132858611, 0.0075041057, -0.0065307949, -0.0400295270, -0.1191540198", \
                        "0.0164903400, 0.0154839926, 0.0130819391, 0.0072910217, -0.0066980149, -0.0401332070, -0.1192231398", \
                        "0.0166782060, 0.0156454346, 0.0132036731, 0.0073887257, -0.0065554549, -0.0398918270, -0.1189043598", \
                        "0.0179962200, 0.0169241726, 0.0144184751, 0.0085310057, -0.0054421549, -0.0387272270, -0.1176655998");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0117228600, 0.0129261026, 0.0157056551, 0.0220455857, 0.0365401451, 0.0702516130, 0.1493649402", \
                        "0.0116222580, 0.0128239526, 0.0156008951, 0.0219505457, 0.0364647251, 0.0701842930, 0.1492983402", \
                        "0.0114133140, 0.0126032186, 0.0153613151, 0.0216974657, 0.0362467451, 0.0700170730, 0.1491579402", \
                        "0.0109479060, 0.0121161926, 0.0148436351, 0.0211583657, 0.0357634451, 0.0696554530, 0.1488843402", \
                        "0.0104956380, 0.0116485706, 0.0143444951, 0.0206298857, 0.0352376651, 0.0692185930, 0.1486197402", \
                        "0.0104908860, 0.0116249906, 0.0142877951, 0.0205235057, 0.0350891651, 0.0690870130, 0.1486071402", \
                        "0.0116258040, 0.0127410806, 0.0153676151, 0.0215469857, 0.0360478451, 0.0700125730, 0.1495827402");
                }
                related_pin : "B";
            }
            max_capacitance : 0.0850194196;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.2035790000, 0.2103410000, 0.2243230000, 0.2514220000, 0.3033030000, 0.4093350000, 0.6463810000", \
                        "0.2080000000, 0.2147790000, 0.2287690000, 0.2558790000, 0.3077720000, 0.4138150000, 0.6508710000", \
                        "0.2185050000, 0.2252710000, 0.2392450000, 0.2663570000, 0.3182770000, 0.4243590000, 0.6614690000", \
                        "0.2415540000, 0.2482930000, 0.2622250000, 0.2893060000, 0.3412390000, 0.4473680000, 0.6845470000", \
                        "0.2930100000, 0.2997090000, 0.3135950000, 0.3406890000, 0.3927240000, 0.4989490000, 0.7361930000", \
                        "0.3920200000, 0.3992590000, 0.4141870000, 0.4429750000, 0.4970320000, 0.6045940000, 0.8419970000", \
                        "0.5591760000, 0.5674390000, 0.5844410000, 0.6167950000, 0.6757090000, 0.7876520000, 1.0267200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.1139120000, 0.1227780000, 0.1429780000, 0.1887900000, 0.2934910000, 0.5364800000, 1.1059900000", \
                        "0.1184100000, 0.1272720000, 0.1474690000, 0.1932940000, 0.2980260000, 0.5410200000, 1.1105200000", \
                        "0.1275760000, 0.1364040000, 0.1565400000, 0.2023210000, 0.3071260000, 0.5502390000, 1.1197900000", \
                        "0.1468270000, 0.1555650000, 0.1755510000, 0.2212350000, 0.3262130000, 0.5696920000, 1.1395200000", \
                        "0.1805910000, 0.1893380000, 0.2092580000, 0.2548240000, 0.3597930000, 0.6036610000, 1.1739600000", \
                        "0.2244150000, 0.2333860000, 0.2534830000, 0.2988520000, 0.4035940000, 0.6476140000, 1.2182900000", \
                        "0.2635790000, 0.2735220000, 0.2947890000, 0.3406510000, 0.4449070000, 0.6885420000, 1.2595500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0465092000, 0.0510184000, 0.0611441000, 0.0836873000, 0.1349970000, 0.2578010000, 0.5574590000", \
                        "0.0465144000, 0.0510234000, 0.0611492000, 0.0836909000, 0.1350040000, 0.2578040000, 0.5574630000", \
                        "0.0465177000, 0.0510223000, 0.0611506000, 0.0836946000, 0.1350040000, 0.2578130000, 0.5574690000", \
                        "0.0465360000, 0.0510457000, 0.0611830000, 0.0837256000, 0.1350180000, 0.2578160000, 0.5574850000", \
                        "0.0468166000, 0.0513374000, 0.0614633000, 0.0839470000, 0.1351330000, 0.2578470000, 0.5574860000", \
                        "0.0533641000, 0.0578863000, 0.0679230000, 0.0899453000, 0.1398070000, 0.2601730000, 0.5579330000", \
                        "0.0659488000, 0.0706929000, 0.0810646000, 0.1032420000, 0.1520930000, 0.2689940000, 0.5618650000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0588406000, 0.0699762000, 0.0965422000, 0.1599570000, 0.3103060000, 0.6647320000, 1.4991500000", \
                        "0.0588412000, 0.0699753000, 0.0965433000, 0.1599560000, 0.3103060000, 0.6647320000, 1.4991400000", \
                        "0.0588478000, 0.0699829000, 0.0965482000, 0.1599570000, 0.3103040000, 0.6647350000, 1.4991400000", \
                        "0.0589634000, 0.0700690000, 0.0965910000, 0.1599560000, 0.3102900000, 0.6647250000, 1.4991400000", \
                        "0.0605513000, 0.0713817000, 0.0975121000, 0.1603500000, 0.3103680000, 0.6647090000, 1.4991400000", \
                        "0.0650158000, 0.0752075000, 0.1001620000, 0.1616510000, 0.3108700000, 0.6649580000, 1.4991400000", \
                        "0.0769365000, 0.0859060000, 0.1082720000, 0.1659870000, 0.3122460000, 0.6655460000, 1.4996100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.2098940000, 0.2167730000, 0.2308950000, 0.2580010000, 0.3096320000, 0.4152620000, 0.6518760000", \
                        "0.2116560000, 0.2185270000, 0.2326320000, 0.2597540000, 0.3114200000, 0.4170760000, 0.6537010000", \
                        "0.2190210000, 0.2258090000, 0.2398030000, 0.2668440000, 0.3184900000, 0.4241380000, 0.6607580000", \
                        "0.2422440000, 0.2489460000, 0.2627940000, 0.2897000000, 0.3413080000, 0.4469610000, 0.6835680000", \
                        "0.3032280000, 0.3098600000, 0.3236160000, 0.3505060000, 0.4022620000, 0.5080790000, 0.7447880000", \
                        "0.4260000000, 0.4331390000, 0.4478250000, 0.4762400000, 0.5300750000, 0.6375650000, 0.8745690000", \
                        "0.6166150000, 0.6251470000, 0.6424660000, 0.6746710000, 0.7324110000, 0.8430100000, 1.0823800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.1134420000, 0.1223180000, 0.1425300000, 0.1882260000, 0.2924400000, 0.5347100000, 1.1036600000", \
                        "0.1177050000, 0.1265710000, 0.1467720000, 0.1925160000, 0.2968470000, 0.5391440000, 1.1080300000", \
                        "0.1276210000, 0.1364170000, 0.1564830000, 0.2021450000, 0.3066950000, 0.5492560000, 1.1181900000", \
                        "0.1497520000, 0.1584210000, 0.1782860000, 0.2238130000, 0.3287000000, 0.5720140000, 1.1414200000", \
                        "0.1849820000, 0.1936440000, 0.2134540000, 0.2590620000, 0.3639080000, 0.6077360000, 1.1779000000", \
                        "0.2280270000, 0.2367650000, 0.2564960000, 0.3015110000, 0.4060820000, 0.6502460000, 1.2209000000", \
                        "0.2658320000, 0.2753880000, 0.2958670000, 0.3407390000, 0.4444180000, 0.6878550000, 1.2590400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0465078000, 0.0510189000, 0.0611544000, 0.0837454000, 0.1351130000, 0.2578890000, 0.5574860000", \
                        "0.0465091000, 0.0510202000, 0.0611582000, 0.0837483000, 0.1351160000, 0.2578860000, 0.5574830000", \
                        "0.0465169000, 0.0510277000, 0.0611665000, 0.0837530000, 0.1351130000, 0.2578940000, 0.5574850000", \
                        "0.0465432000, 0.0510676000, 0.0612194000, 0.0838012000, 0.1351290000, 0.2578930000, 0.5574960000", \
                        "0.0468147000, 0.0513581000, 0.0615266000, 0.0840517000, 0.1352410000, 0.2579150000, 0.5575030000", \
                        "0.0549853000, 0.0592066000, 0.0687636000, 0.0903768000, 0.1403060000, 0.2606190000, 0.5579850000", \
                        "0.0724517000, 0.0767678000, 0.0860395000, 0.1059390000, 0.1521680000, 0.2685530000, 0.5634080000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011768687, 0.0027700400, 0.0065199471, 0.0153462438, 0.0361210290, 0.0850194196");
                    values("0.0588471000, 0.0699825000, 0.0965502000, 0.1599670000, 0.3103190000, 0.6647520000, 1.4991800000", \
                        "0.0588504000, 0.0699835000, 0.0965490000, 0.1599640000, 0.3103150000, 0.6647480000, 1.4991700000", \
                        "0.0588583000, 0.0699944000, 0.0965592000, 0.1599640000, 0.3103090000, 0.6647410000, 1.4991500000", \
                        "0.0590421000, 0.0701331000, 0.0966258000, 0.1599630000, 0.3102840000, 0.6647210000, 1.4991400000", \
                        "0.0604579000, 0.0712858000, 0.0976920000, 0.1606500000, 0.3105580000, 0.6647040000, 1.4991300000", \
                        "0.0648842000, 0.0749488000, 0.0998210000, 0.1614000000, 0.3109130000, 0.6653160000, 1.4991400000", \
                        "0.0771668000, 0.0857638000, 0.1076120000, 0.1651890000, 0.3119660000, 0.6654600000, 1.5000000000");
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
