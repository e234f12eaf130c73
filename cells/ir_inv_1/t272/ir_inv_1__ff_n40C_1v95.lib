library ("ir_t272_ir_inv_1__ff_n40C_1v95") {
    /* ir_inv_1, template t272, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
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

    cell ("ir_inv_1") {
        leakage_power () {
            value : 5.063390e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.4210732500;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.2105619419;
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
            capacitance : 0.0022458923;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0022312513;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022605333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014139536, 0.0039985294, 0.0113074698, 0.0319764746, 0.0904265007, 0.2557177469");
                    values("-0.0029834805, -0.0045786404, -0.0092968827, -0.0230431833, -0.0622654865, -0.1733624397, -0.4876075527", \
                        "-0.0031809570, -0.0047977892, -0.0094951763, -0.0231626481, -0.0623149444, -0.1733812279, -0.4876143211", \
                        "-0.0030851925, -0.0048277802, -0.0096372240, -0.0233081337, -0.0623976088, -0.1734153666, -0.4876269513", \
                        "-0.0018417828, -0.0039320965, -0.0092475009, -0.0232496103, -0.0624344774, -0.1734391468, -0.4876372200", \
                        "0.0022345245, -0.0002734967, -0.0066072516, -0.0220193923, -0.0619637806, -0.1732706200, -0.4875682621", \
                        "0.0127552035, 0.0098266843, 0.0023416260, -0.0158186205, -0.0590818385, -0.1719827158, -0.4870187677", \
                        "0.0379236000, 0.0346581208, 0.0260549910, 0.0047303430, -0.0457655498, -0.1658120650, -0.4841249268");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014139536, 0.0039985294, 0.0113074698, 0.0319764746, 0.0904265007, 0.2557177469");
                    values("0.0087632805, 0.0106271593, 0.0157870710, 0.0299615880, 0.0694389877, 0.1806502655, 0.4949415837", \
                        "0.0088098660, 0.0105790723, 0.0156102060, 0.0297564480, 0.0693083377, 0.1805878655, 0.4949162337", \
                        "0.0093094560, 0.0109799923, 0.0158122260, 0.0297166680, 0.0691852927, 0.1805040155, 0.4948733337", \
                        "0.0108520035, 0.0123798388, 0.0169496610, 0.0304206180, 0.0694237777, 0.1805098655, 0.4948382337", \
                        "0.0150192510, 0.0162734233, 0.0203744460, 0.0331552980, 0.0711748777, 0.1813132655, 0.4950702837", \
                        "0.0255401250, 0.0263961658, 0.0296125710, 0.0410732730, 0.0773659327, 0.1852386155, 0.4969871337", \
                        "0.0506957100, 0.0512017258, 0.0532992210, 0.0622734780, 0.0952086277, 0.1988574155, 0.5053877337");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2557177469;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014139536, 0.0039985294, 0.0113074698, 0.0319764746, 0.0904265007, 0.2557177469");
                    values("0.0094772900, 0.0119449000, 0.0186987000, 0.0373133000, 0.0894986000, 0.2368260000, 0.6533490000", \
                        "0.0114346000, 0.0148493000, 0.0221409000, 0.0407776000, 0.0930083000, 0.2403640000, 0.6569000000", \
                        "0.0121650000, 0.0171582000, 0.0280354000, 0.0490886000, 0.1012210000, 0.2485590000, 0.6650960000", \
                        "0.0100163000, 0.0169324000, 0.0322809000, 0.0631789000, 0.1206850000, 0.2676540000, 0.6840600000", \
                        "-0.0001968660, 0.0094195900, 0.0307727000, 0.0741722000, 0.1571740000, 0.3126460000, 0.7281330000", \
                        "-0.0306532000, -0.0176555000, 0.0118881000, 0.0723946000, 0.1893870000, 0.4070160000, 0.8316190000", \
                        "-0.1082140000, -0.0919002000, -0.0525885000, 0.0310702000, 0.1943140000, 0.5030830000, 1.0676200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014139536, 0.0039985294, 0.0113074698, 0.0319764746, 0.0904265007, 0.2557177469");
                    values("0.0118498000, 0.0154003000, 0.0252956000, 0.0526241000, 0.1288890000, 0.3438150000, 0.9512500000", \
                        "0.0160852000, 0.0199832000, 0.0295788000, 0.0568032000, 0.1331690000, 0.3482020000, 0.9556900000", \
                        "0.0223662000, 0.0279460000, 0.0401094000, 0.0671782000, 0.1433340000, 0.3583990000, 0.9659490000", \
                        "0.0328590000, 0.0403869000, 0.0574824000, 0.0918479000, 0.1676920000, 0.3822850000, 0.9897240000", \
                        "0.0524701000, 0.0624248000, 0.0851624000, 0.1333270000, 0.2257070000, 0.4387550000, 1.0451000000", \
                        "0.0910632000, 0.1042860000, 0.1346860000, 0.1989300000, 0.3288920000, 0.5726410000, 1.1752400000", \
                        "0.1729570000, 0.1892000000, 0.2290750000, 0.3152150000, 0.4895520000, 0.8330350000, 1.4825600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014139536, 0.0039985294, 0.0113074698, 0.0319764746, 0.0904265007, 0.2557177469");
                    values("0.0058307900, 0.0085297700, 0.0169294000, 0.0408378000, 0.1084510000, 0.2996580000, 0.8403730000", \
                        "0.0089369900, 0.0112864000, 0.0179743000, 0.0408390000, 0.1084540000, 0.2996590000, 0.8403730000", \
                        "0.0142403000, 0.0178197000, 0.0254391000, 0.0438630000, 0.1084550000, 0.2996620000, 0.8403750000", \
                        "0.0239152000, 0.0287267000, 0.0396042000, 0.0613934000, 0.1143580000, 0.2996870000, 0.8403780000", \
                        "0.0434485000, 0.0498295000, 0.0643004000, 0.0948177000, 0.1533540000, 0.3086410000, 0.8404180000", \
                        "0.0853980000, 0.0932236000, 0.1123120000, 0.1529700000, 0.2354280000, 0.3891510000, 0.8503630000", \
                        "0.1816960000, 0.1891320000, 0.2114850000, 0.2652030000, 0.3751340000, 0.5939470000, 1.0077700000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014139536, 0.0039985294, 0.0113074698, 0.0319764746, 0.0904265007, 0.2557177469");
                    values("0.0095140200, 0.0145748000, 0.0290436000, 0.0699552000, 0.1856540000, 0.5128400000, 1.4380900000", \
                        "0.0123855000, 0.0163103000, 0.0292801000, 0.0699592000, 0.1856560000, 0.5128410000, 1.4380900000", \
                        "0.0181500000, 0.0230556000, 0.0342463000, 0.0706670000, 0.1856650000, 0.5128400000, 1.4380900000", \
                        "0.0273484000, 0.0339077000, 0.0487749000, 0.0814775000, 0.1864940000, 0.5128540000, 1.4381000000", \
                        "0.0459409000, 0.0535791000, 0.0729867000, 0.1149660000, 0.2080160000, 0.5131450000, 1.4381500000", \
                        "0.0874909000, 0.0956913000, 0.1177990000, 0.1723340000, 0.2856950000, 0.5521790000, 1.4381700000", \
                        "0.1840350000, 0.1912790000, 0.2144020000, 0.2768800000, 0.4263370000, 0.7270540000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
