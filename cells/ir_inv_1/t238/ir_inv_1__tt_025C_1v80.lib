library ("ir_t238_ir_inv_1__tt_025C_1v80") {
    /* ir_inv_1, template t238, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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
            value : 0.0001093855;
            when : "!A";
        }
        leakage_power () {
            value : 0.1325131200;
            when : "A";
        }
        area : 3.2844000000;
        cell_leakage_power : 0.0663112527;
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
            capacitance : 0.0029016056;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028332889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029699222;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599123, 0.0036987231, 0.0100598783, 0.0273611050, 0.0744174081, 0.2024023016");
                    values("-0.0026224560, -0.0038738360, -0.0074889140, -0.0176720192, -0.0456427773, -0.1218507899, -0.3291767252", \
                        "-0.0028843740, -0.0041339540, -0.0076849466, -0.0177797744, -0.0456869907, -0.1218677513, -0.3291830126", \
                        "-0.0030847320, -0.0043664960, -0.0079322234, -0.0179566136, -0.0457732683, -0.1219017731, -0.3291961868", \
                        "-0.0030432240, -0.0044135120, -0.0080972654, -0.0181621988, -0.0459161685, -0.1219696079, -0.3292222850", \
                        "-0.0024133356, -0.0039161036, -0.0078323054, -0.0181560428, -0.0460197009, -0.1220455265, -0.3292556750", \
                        "-0.0003235320, -0.0020238568, -0.0063386420, -0.0172425050, -0.0456414021, -0.1219356653, -0.3292201160", \
                        "0.0052298460, 0.0032811820, -0.0016039634, -0.0135838268, -0.0433579581, -0.1207696685, -0.3286828772");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599123, 0.0036987231, 0.0100598783, 0.0273611050, 0.0744174081, 0.2024023016");
                    values("0.0082942380, 0.0098608840, 0.0139203886, 0.0244854172, 0.0526640499, 0.1289615989, 0.3363244714", \
                        "0.0081108720, 0.0096149680, 0.0136318486, 0.0242550172, 0.0525369699, 0.1289039989, 0.3363010714", \
                        "0.0080811360, 0.0095189200, 0.0134259286, 0.0239803372, 0.0523314099, 0.1287959989, 0.3362488714", \
                        "0.0082897920, 0.0096689320, 0.0134576086, 0.0238397572, 0.0520948899, 0.1286159989, 0.3361444714", \
                        "0.0090281520, 0.0103333660, 0.0139814086, 0.0241273972, 0.0520929099, 0.1284647989, 0.3359986714", \
                        "0.0111138840, 0.0122776180, 0.0156888886, 0.0254775772, 0.0529317099, 0.1287581989, 0.3360148714", \
                        "0.0165690900, 0.0174716620, 0.0203994886, 0.0295180372, 0.0560935899, 0.1307741989, 0.3369310714");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2024023016;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599123, 0.0036987231, 0.0100598783, 0.0273611050, 0.0744174081, 0.2024023016");
                    values("0.0110697000, 0.0133542000, 0.0192624000, 0.0348037000, 0.0766411000, 0.1902060000, 0.4989880000", \
                        "0.0150997000, 0.0179580000, 0.0240178000, 0.0396452000, 0.0815420000, 0.1951390000, 0.5039350000", \
                        "0.0201739000, 0.0246796000, 0.0338819000, 0.0509897000, 0.0929172000, 0.2065330000, 0.5153450000", \
                        "0.0256861000, 0.0326889000, 0.0470927000, 0.0734048000, 0.1194310000, 0.2329340000, 0.5416860000", \
                        "0.0295122000, 0.0402617000, 0.0624690000, 0.1034140000, 0.1731540000, 0.2943190000, 0.6026440000", \
                        "0.0253703000, 0.0417114000, 0.0756248000, 0.1385790000, 0.2468180000, 0.4250980000, 0.7442560000", \
                        "-0.0024562300, 0.0218033000, 0.0728498000, 0.1687060000, 0.3350900000, 0.6114610000, 1.0604500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599123, 0.0036987231, 0.0100598783, 0.0273611050, 0.0744174081, 0.2024023016");
                    values("0.0171013000, 0.0217864000, 0.0339863000, 0.0658180000, 0.1508220000, 0.3810100000, 1.0066200000", \
                        "0.0223408000, 0.0268121000, 0.0388386000, 0.0707935000, 0.1560630000, 0.3864340000, 1.0121200000", \
                        "0.0327683000, 0.0388298000, 0.0512803000, 0.0829620000, 0.1683690000, 0.3989810000, 1.0248300000", \
                        "0.0475529000, 0.0572583000, 0.0768496000, 0.1123900000, 0.1974240000, 0.4281360000, 1.0541600000", \
                        "0.0688400000, 0.0837459000, 0.1147390000, 0.1708130000, 0.2659660000, 0.4961100000, 1.1220600000", \
                        "0.1030320000, 0.1241430000, 0.1699390000, 0.2575680000, 0.4058130000, 0.6547580000, 1.2796800000", \
                        "0.1639730000, 0.1929100000, 0.2567280000, 0.3847160000, 0.6161120000, 0.9934560000, 1.6458200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599123, 0.0036987231, 0.0100598783, 0.0273611050, 0.0744174081, 0.2024023016");
                    values("0.0055450600, 0.0082545900, 0.0156258000, 0.0356662000, 0.0901799000, 0.2384500000, 0.6417200000", \
                        "0.0078915400, 0.0097887800, 0.0160337000, 0.0356715000, 0.0901852000, 0.2384520000, 0.6417210000", \
                        "0.0130347000, 0.0158946000, 0.0219247000, 0.0375878000, 0.0902014000, 0.2384680000, 0.6417270000", \
                        "0.0221953000, 0.0265759000, 0.0355283000, 0.0523429000, 0.0947064000, 0.2384960000, 0.6417420000", \
                        "0.0387210000, 0.0453666000, 0.0589934000, 0.0841865000, 0.1284520000, 0.2464900000, 0.6418170000", \
                        "0.0698636000, 0.0799264000, 0.1004990000, 0.1385980000, 0.2049630000, 0.3186390000, 0.6530220000", \
                        "0.1306020000, 0.1457020000, 0.1770780000, 0.2347500000, 0.3349540000, 0.5045690000, 0.8002990000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599123, 0.0036987231, 0.0100598783, 0.0273611050, 0.0744174081, 0.2024023016");
                    values("0.0129970000, 0.0191973000, 0.0360608000, 0.0819252000, 0.2066670000, 0.5459470000, 1.4687300000", \
                        "0.0136647000, 0.0192370000, 0.0360592000, 0.0819265000, 0.2066680000, 0.5459480000, 1.4687300000", \
                        "0.0207899000, 0.0247389000, 0.0380682000, 0.0819243000, 0.2066760000, 0.5459530000, 1.4687300000", \
                        "0.0330065000, 0.0397220000, 0.0534790000, 0.0879854000, 0.2066720000, 0.5459680000, 1.4687400000", \
                        "0.0525365000, 0.0635124000, 0.0851948000, 0.1236910000, 0.2193050000, 0.5459590000, 1.4687700000", \
                        "0.0838693000, 0.1002160000, 0.1350440000, 0.1971360000, 0.2985990000, 0.5676520000, 1.4687400000", \
                        "0.1428690000, 0.1643480000, 0.2134390000, 0.3114950000, 0.4751230000, 0.7363410000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
