library ("ir_t272_ir_c2_1__ss_100C_1v60") {
    /* ir_c2_1, template t272, corner ss_100C_1v60: section ss of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 100.0 C, VDD 1.6 V; */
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

    cell ("ir_c2_1") {
        leakage_power () {
            value : 0.0044639360;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0073652000;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 0.0070448000;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 0.0045958720;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0064640800;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0028246400;
            when : "A&B&Y";
        }
        area : 11.2608000000;
        cell_leakage_power : 0.0054597547;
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
            capacitance : 0.0024048031;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0023665812;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024430250;
        }
        pin ("B") {
            capacitance : 0.0027708437;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0027351750;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028065125;
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.0136853600, 0.0130495233, 0.0116615385, 0.0086077416, 0.0018887708, -0.0126956762, -0.0439489943", \
                        "0.0136442720, 0.0130065793, 0.0116188985, 0.0085662376, 0.0018471388, -0.0127375322, -0.0439920503", \
                        "0.0135934400, 0.0129550113, 0.0115690105, 0.0085162216, 0.0017985308, -0.0127904762, -0.0440457943", \
                        "0.0135406560, 0.0128996833, 0.0115097785, 0.0084564936, 0.0017391548, -0.0128494842, -0.0441459383", \
                        "0.0134899360, 0.0128457953, 0.0114498265, 0.0083867336, 0.0016679548, -0.0129169562, -0.0442107703", \
                        "0.0133910720, 0.0127373473, 0.0113260825, 0.0082534376, 0.0015436988, -0.0130128122, -0.0442812023", \
                        "0.0132817760, 0.0126159073, 0.0111841305, 0.0080909416, 0.0013829628, -0.0131383002, -0.0443601303");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.0089097440, 0.0096995873, 0.0113480505, 0.0147687976, 0.0218409468, 0.0363838758, 0.0682717897", \
                        "0.0088312160, 0.0096174593, 0.0112679865, 0.0146926376, 0.0217753468, 0.0363633958, 0.0681994697", \
                        "0.0087172000, 0.0095048673, 0.0111542905, 0.0145811176, 0.0216804668, 0.0363542758, 0.0680991497", \
                        "0.0085831680, 0.0093676673, 0.0110106585, 0.0144348776, 0.0215510268, 0.0363509158, 0.0668477897", \
                        "0.0083873920, 0.0091645953, 0.0107982585, 0.0142131176, 0.0213411068, 0.0362675558, 0.0673737097", \
                        "0.0081753280, 0.0089427233, 0.0105608185, 0.0139606376, 0.0210929468, 0.0360693158, 0.0676106697", \
                        "0.0080505440, 0.0088072833, 0.0104079065, 0.0137843176, 0.0208969468, 0.0358838758, 0.0675253897");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.0135358080, 0.0129007393, 0.0115098425, 0.0084392456, 0.0016623228, -0.0130194522, -0.0443988983", \
                        "0.0134629760, 0.0128283073, 0.0114400985, 0.0083743816, 0.0016012988, -0.0130759002, -0.0444610903", \
                        "0.0133318400, 0.0126969793, 0.0113101945, 0.0082441736, 0.0014778908, -0.0131969082, -0.0445819543", \
                        "0.0131407200, 0.0125025153, 0.0111108185, 0.0080422216, 0.0012786588, -0.0133913082, -0.0447774103", \
                        "0.0129346720, 0.0122880993, 0.0108814425, 0.0078012936, 0.0010411388, -0.0136113402, -0.0449863543", \
                        "0.0127177600, 0.0120561313, 0.0106283225, 0.0075315336, 0.0007930108, -0.0138022202, -0.0451259863", \
                        "0.0126255360, 0.0119523073, 0.0105075385, 0.0073960296, 0.0006675548, -0.0138699322, -0.0451153463");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.0093818720, 0.0101716993, 0.0118203065, 0.0152300776, 0.0222623868, 0.0367555558, 0.0685348297", \
                        "0.0093381120, 0.0101277313, 0.0117785945, 0.0151967976, 0.0222468668, 0.0367849958, 0.0685148297", \
                        "0.0092470880, 0.0100350913, 0.0116867865, 0.0151135976, 0.0221940668, 0.0368192358, 0.0684605897", \
                        "0.0090638560, 0.0098460833, 0.0114827065, 0.0149015976, 0.0220059068, 0.0367766758, 0.0672457097", \
                        "0.0086708480, 0.0094398913, 0.0110628665, 0.0144623976, 0.0215849468, 0.0365109158, 0.0676084297", \
                        "0.0082410880, 0.0090018593, 0.0106092985, 0.0139945576, 0.0211121468, 0.0360880358, 0.0676364297", \
                        "0.0080339360, 0.0087852673, 0.0103764825, 0.0137391976, 0.0208348668, 0.0358070758, 0.0674466697");
                }
                related_pin : "B";
            }
            max_capacitance : 0.0463444143;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.4135760000, 0.4241230000, 0.4441720000, 0.4803550000, 0.5443750000, 0.6612300000, 0.8899420000", \
                        "0.4182960000, 0.4288690000, 0.4489300000, 0.4851350000, 0.5491570000, 0.6660080000, 0.8947130000", \
                        "0.4304500000, 0.4410250000, 0.4610930000, 0.4973140000, 0.5613510000, 0.6782080000, 0.9069740000", \
                        "0.4573590000, 0.4679110000, 0.4879520000, 0.5241650000, 0.5882280000, 0.7051430000, 0.9332220000", \
                        "0.5153510000, 0.5258440000, 0.5457960000, 0.5819280000, 0.6459840000, 0.7629320000, 0.9910710000", \
                        "0.6439100000, 0.6543690000, 0.6743060000, 0.7105360000, 0.7748530000, 0.8920710000, 1.1203300000", \
                        "0.8832260000, 0.8949860000, 0.9172160000, 0.9570160000, 1.0259600000, 1.1475800000, 1.3781500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.2321510000, 0.2456700000, 0.2734340000, 0.3301040000, 0.4467440000, 0.6905520000, 1.2058700000", \
                        "0.2380490000, 0.2515840000, 0.2793600000, 0.3360620000, 0.4527390000, 0.6965580000, 1.2118500000", \
                        "0.2514530000, 0.2649850000, 0.2927650000, 0.3494970000, 0.4662410000, 0.7101010000, 1.2253600000", \
                        "0.2791760000, 0.2926640000, 0.3203710000, 0.3770470000, 0.4938720000, 0.7379180000, 1.2533100000", \
                        "0.3388680000, 0.3522510000, 0.3798090000, 0.4363920000, 0.5533940000, 0.7979180000, 1.3137800000", \
                        "0.4575700000, 0.4711080000, 0.4988130000, 0.5554840000, 0.6724910000, 0.9173820000, 1.4338900000", \
                        "0.6584570000, 0.6726540000, 0.7012360000, 0.7585470000, 0.8757490000, 1.1208600000, 1.6377400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.0886716000, 0.0959130000, 0.1107330000, 0.1407760000, 0.2020460000, 0.3309950000, 0.6118760000", \
                        "0.0886887000, 0.0959212000, 0.1107360000, 0.1407810000, 0.2020470000, 0.3309970000, 0.6118840000", \
                        "0.0886881000, 0.0959218000, 0.1107470000, 0.1407790000, 0.2020480000, 0.3310070000, 0.6118930000", \
                        "0.0886905000, 0.0959293000, 0.1107560000, 0.1407920000, 0.2020540000, 0.3310110000, 0.6119010000", \
                        "0.0887360000, 0.0959927000, 0.1108300000, 0.1408820000, 0.2021140000, 0.3310310000, 0.6118950000", \
                        "0.0894908000, 0.0967277000, 0.1115400000, 0.1414750000, 0.2024930000, 0.3311870000, 0.6119560000", \
                        "0.1053100000, 0.1125770000, 0.1273390000, 0.1568310000, 0.2163220000, 0.3414730000, 0.6168440000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.1085830000, 0.1250410000, 0.1604130000, 0.2366890000, 0.4007950000, 0.7516320000, 1.4987500000", \
                        "0.1085900000, 0.1250450000, 0.1604120000, 0.2366860000, 0.4007930000, 0.7516460000, 1.4987500000", \
                        "0.1085880000, 0.1250450000, 0.1604150000, 0.2366860000, 0.4007940000, 0.7516450000, 1.4987400000", \
                        "0.1086080000, 0.1250640000, 0.1604290000, 0.2366940000, 0.4007930000, 0.7516450000, 1.4987600000", \
                        "0.1087890000, 0.1252200000, 0.1605300000, 0.2367260000, 0.4007740000, 0.7516170000, 1.4987400000", \
                        "0.1124810000, 0.1284860000, 0.1631130000, 0.2382030000, 0.4012650000, 0.7515990000, 1.4987000000", \
                        "0.1223560000, 0.1375790000, 0.1706580000, 0.2434760000, 0.4040450000, 0.7529100000, 1.4991500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.4270420000, 0.4376720000, 0.4577920000, 0.4938540000, 0.5573520000, 0.6734120000, 0.9005650000", \
                        "0.4292910000, 0.4399930000, 0.4601920000, 0.4963670000, 0.5599740000, 0.6761060000, 0.9032900000", \
                        "0.4367310000, 0.4474010000, 0.4675800000, 0.5037800000, 0.5674470000, 0.6836170000, 0.9108170000", \
                        "0.4584170000, 0.4689800000, 0.4890150000, 0.5251070000, 0.5887600000, 0.7049460000, 0.9321140000", \
                        "0.5170950000, 0.5275250000, 0.5473470000, 0.5832450000, 0.6468860000, 0.7631680000, 0.9904040000", \
                        "0.6634400000, 0.6737970000, 0.6935640000, 0.7295580000, 0.7936010000, 0.9104150000, 1.1380100000", \
                        "0.9441490000, 0.9555540000, 0.9771580000, 1.0160400000, 1.0840100000, 1.2053100000, 1.4361900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.2329910000, 0.2465340000, 0.2743120000, 0.3308310000, 0.4468330000, 0.6895470000, 1.2038000000", \
                        "0.2381770000, 0.2517430000, 0.2795600000, 0.3361920000, 0.4523430000, 0.6950910000, 1.2092600000", \
                        "0.2505800000, 0.2641300000, 0.2919410000, 0.3486590000, 0.4650550000, 0.7079740000, 1.2220700000", \
                        "0.2792830000, 0.2927310000, 0.3203640000, 0.3769390000, 0.4935830000, 0.7370660000, 1.2514200000", \
                        "0.3450690000, 0.3583520000, 0.3857400000, 0.4421110000, 0.5589990000, 0.8034910000, 1.3189700000", \
                        "0.4707780000, 0.4841990000, 0.5117680000, 0.5685430000, 0.6854290000, 0.9302690000, 1.4468200000", \
                        "0.6694980000, 0.6833000000, 0.7112340000, 0.7677840000, 0.8845430000, 1.1298500000, 1.6471700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.0886671000, 0.0959081000, 0.1107400000, 0.1408430000, 0.2022230000, 0.3312060000, 0.6119980000", \
                        "0.0886771000, 0.0959174000, 0.1107420000, 0.1408410000, 0.2022160000, 0.3312030000, 0.6119980000", \
                        "0.0886856000, 0.0959127000, 0.1107430000, 0.1408360000, 0.2022130000, 0.3312070000, 0.6120020000", \
                        "0.0886974000, 0.0959325000, 0.1107560000, 0.1408380000, 0.2022010000, 0.3311950000, 0.6120020000", \
                        "0.0887700000, 0.0960295000, 0.1109030000, 0.1409910000, 0.2022830000, 0.3312120000, 0.6120050000", \
                        "0.0895187000, 0.0968074000, 0.1116790000, 0.1416810000, 0.2027050000, 0.3313550000, 0.6120380000", \
                        "0.1062230000, 0.1131200000, 0.1273550000, 0.1564080000, 0.2160040000, 0.3423240000, 0.6182000000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010636724, 0.0022627981, 0.0048137519, 0.0102405103, 0.0217850970, 0.0463444143");
                    values("0.1085880000, 0.1250470000, 0.1604210000, 0.2367090000, 0.4008230000, 0.7516730000, 1.4988100000", \
                        "0.1085940000, 0.1250480000, 0.1604150000, 0.2366990000, 0.4008170000, 0.7516670000, 1.4987800000", \
                        "0.1085990000, 0.1250470000, 0.1604130000, 0.2366940000, 0.4008090000, 0.7516640000, 1.4987800000", \
                        "0.1086280000, 0.1250850000, 0.1604520000, 0.2367120000, 0.4008010000, 0.7516530000, 1.4987600000", \
                        "0.1089090000, 0.1253310000, 0.1606250000, 0.2367690000, 0.4007800000, 0.7516090000, 1.4987300000", \
                        "0.1124940000, 0.1287880000, 0.1635980000, 0.2388300000, 0.4017530000, 0.7516030000, 1.4986800000", \
                        "0.1228370000, 0.1376530000, 0.1703110000, 0.2430610000, 0.4041110000, 0.7539950000, 1.5000100000");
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
