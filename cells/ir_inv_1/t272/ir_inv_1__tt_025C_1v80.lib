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
            value : 0.0001093862;
            when : "!A";
        }
        leakage_power () {
            value : 0.1325131200;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0663112531;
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
            capacitance : 0.0030026444;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029345611;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030707278;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599790, 0.0036990860, 0.0100613587, 0.0273664738, 0.0744356614, 0.2024618782");
                    values("-0.0027541620, -0.0039952910, -0.0075989347, -0.0177774837, -0.0457519526, -0.1219799525, -0.3293725272", \
                        "-0.0030256020, -0.0042609620, -0.0077997913, -0.0178879425, -0.0457972730, -0.1219972991, -0.3293789496", \
                        "-0.0032268060, -0.0045061580, -0.0080604313, -0.0180704121, -0.0458874386, -0.1220328905, -0.3293927160", \
                        "-0.0031827240, -0.0045510140, -0.0082310713, -0.0182878611, -0.0460366532, -0.1221031463, -0.3294198582", \
                        "-0.0025450146, -0.0040509380, -0.0079683073, -0.0182895891, -0.0461483936, -0.1221843191, -0.3294555234", \
                        "-0.0004422744, -0.0021484462, -0.0064702717, -0.0173788143, -0.0457789526, -0.1220827649, -0.3294245580", \
                        "0.0051274800, 0.0031710040, -0.0017252233, -0.0137165451, -0.0434999564, -0.1209262649, -0.3288951348");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599790, 0.0036990860, 0.0100613587, 0.0273664738, 0.0744356614, 0.2024618782");
                    values("0.0082528560, 0.0098294380, 0.0139104407, 0.0244893189, 0.0526814524, 0.1290022285, 0.3364331574", \
                        "0.0080711280, 0.0095807500, 0.0136084007, 0.0242497389, 0.0525522124, 0.1289464285, 0.3364079574", \
                        "0.0080445960, 0.0094845040, 0.0133972607, 0.0239644389, 0.0523356724, 0.1288312285, 0.3363557574", \
                        "0.0082566360, 0.0096361360, 0.0134271407, 0.0238162989, 0.0520890724, 0.1286440285, 0.3362477574", \
                        "0.0089997840, 0.0103034680, 0.0139511207, 0.0241003389, 0.0520779124, 0.1284820285, 0.3361019574", \
                        "0.0110957760, 0.0122543440, 0.0156613007, 0.0254499789, 0.0529118524, 0.1287664285, 0.3361019574", \
                        "0.0165694680, 0.0174627340, 0.0203798207, 0.0294927789, 0.0560724724, 0.1307752285, 0.3370073574");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2024618782;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599790, 0.0036990860, 0.0100613587, 0.0273664738, 0.0744356614, 0.2024618782");
                    values("0.0110134000, 0.0133150000, 0.0192438000, 0.0347998000, 0.0766515000, 0.1902490000, 0.4991320000", \
                        "0.0149928000, 0.0178964000, 0.0239891000, 0.0396356000, 0.0815500000, 0.1951820000, 0.5040780000", \
                        "0.0199459000, 0.0245198000, 0.0338063000, 0.0509714000, 0.0929207000, 0.2065730000, 0.5154870000", \
                        "0.0252752000, 0.0323783000, 0.0469092000, 0.0733349000, 0.1194260000, 0.2329700000, 0.5418270000", \
                        "0.0288255000, 0.0397255000, 0.0621194000, 0.1032390000, 0.1731080000, 0.2943480000, 0.6027810000", \
                        "0.0242758000, 0.0408391000, 0.0750294000, 0.1382390000, 0.2466780000, 0.4251030000, 0.7443870000", \
                        "-0.0041171600, 0.0204497000, 0.0718934000, 0.1681250000, 0.3348040000, 0.6114030000, 1.0605700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599790, 0.0036990860, 0.0100613587, 0.0273664738, 0.0744356614, 0.2024618782");
                    values("0.0169294000, 0.0216466000, 0.0338974000, 0.0657772000, 0.1508220000, 0.3810820000, 1.0068900000", \
                        "0.0221843000, 0.0266684000, 0.0387262000, 0.0707288000, 0.1560500000, 0.3865000000, 1.0124000000", \
                        "0.0324842000, 0.0386344000, 0.0511582000, 0.0828713000, 0.1683350000, 0.3990370000, 1.0251000000", \
                        "0.0470063000, 0.0568556000, 0.0766196000, 0.1122840000, 0.1973640000, 0.4281720000, 1.0544300000", \
                        "0.0679187000, 0.0830216000, 0.1142760000, 0.1705900000, 0.2658860000, 0.4961200000, 1.1223000000", \
                        "0.1016590000, 0.1230130000, 0.1691400000, 0.2571160000, 0.4056360000, 0.6547450000, 1.2798900000", \
                        "0.1620350000, 0.1912790000, 0.2555130000, 0.3839380000, 0.6157330000, 0.9933860000, 1.6460100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599790, 0.0036990860, 0.0100613587, 0.0273664738, 0.0744356614, 0.2024618782");
                    values("0.0053657600, 0.0080770800, 0.0154477000, 0.0354932000, 0.0900194000, 0.2383300000, 0.6417300000", \
                        "0.0077305800, 0.0096269200, 0.0158550000, 0.0354966000, 0.0900252000, 0.2383310000, 0.6417310000", \
                        "0.0128036000, 0.0156998000, 0.0217713000, 0.0374182000, 0.0900400000, 0.2383470000, 0.6417360000", \
                        "0.0218470000, 0.0262891000, 0.0353117000, 0.0521831000, 0.0945432000, 0.2383750000, 0.6417510000", \
                        "0.0382026000, 0.0449445000, 0.0586820000, 0.0839707000, 0.1283070000, 0.2463660000, 0.6418260000", \
                        "0.0690932000, 0.0793014000, 0.1000460000, 0.1382920000, 0.2047640000, 0.3185200000, 0.6530160000", \
                        "0.1294810000, 0.1447730000, 0.1764060000, 0.2343080000, 0.3346770000, 0.5044180000, 0.8002720000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599790, 0.0036990860, 0.0100613587, 0.0273664738, 0.0744356614, 0.2024618782");
                    values("0.0125904000, 0.0187909000, 0.0356549000, 0.0815282000, 0.2062990000, 0.5456720000, 1.4687500000", \
                        "0.0132810000, 0.0188268000, 0.0356565000, 0.0815308000, 0.2063010000, 0.5456730000, 1.4687500000", \
                        "0.0204548000, 0.0244262000, 0.0376891000, 0.0815304000, 0.2063070000, 0.5456780000, 1.4687500000", \
                        "0.0325033000, 0.0393178000, 0.0532005000, 0.0876206000, 0.2063020000, 0.5456920000, 1.4687600000", \
                        "0.0517350000, 0.0628751000, 0.0847550000, 0.1234020000, 0.2189630000, 0.5456860000, 1.4688000000", \
                        "0.0827148000, 0.0992399000, 0.1343420000, 0.1967060000, 0.2983440000, 0.5673840000, 1.4687700000", \
                        "0.1413780000, 0.1630270000, 0.2123970000, 0.3108060000, 0.4747410000, 0.7361320000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
