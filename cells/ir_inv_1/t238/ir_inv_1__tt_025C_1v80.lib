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
            capacitance : 0.0029508472;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028853333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030163611;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013600159, 0.0036992867, 0.0100621777, 0.0273694440, 0.0744457598, 0.2024948392");
                    values("-0.0027733680, -0.0040101918, -0.0076125546, -0.0177911764, -0.0457690384, -0.1220086239, -0.3294382505", \
                        "-0.0030411540, -0.0042767898, -0.0078154884, -0.0179017630, -0.0458143336, -0.1220259453, -0.3294446657", \
                        "-0.0032417100, -0.0045201138, -0.0080700264, -0.0180842380, -0.0459043156, -0.1220614233, -0.3294583835", \
                        "-0.0031923720, -0.0045616398, -0.0082437084, -0.0183009418, -0.0460532674, -0.1221315279, -0.3294854447", \
                        "-0.0025479738, -0.0040564878, -0.0079771104, -0.0183007798, -0.0461641852, -0.1222122651, -0.3295209263", \
                        "-0.0004362246, -0.0021465553, -0.0064738908, -0.0173877010, -0.0457934698, -0.1221100269, -0.3294896009", \
                        "0.0051442920, 0.0031826262, -0.0017211024, -0.0137206618, -0.0435124072, -0.1209524973, -0.3289595369");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013600159, 0.0036992867, 0.0100621777, 0.0273694440, 0.0744457598, 0.2024948392");
                    values("0.0081390600, 0.0097192182, 0.0138015756, 0.0243826922, 0.0525754808, 0.1289120691, 0.3363779605", \
                        "0.0079615800, 0.0094709262, 0.0135002556, 0.0241432922, 0.0524493008, 0.1288544691, 0.3363545605", \
                        "0.0079383420, 0.0093781002, 0.0132909156, 0.0238588922, 0.0522316808, 0.1287392691, 0.3362987605", \
                        "0.0081532260, 0.0095320722, 0.0133224156, 0.0237120122, 0.0519874208, 0.1285538691, 0.3361943605", \
                        "0.0089000280, 0.0102022122, 0.0138485556, 0.0239973122, 0.0519775208, 0.1283918691, 0.3360413605", \
                        "0.0110032020, 0.0121580922, 0.0155616156, 0.0253487522, 0.0528125408, 0.1286762691, 0.3360485605", \
                        "0.0164891520, 0.0173760942, 0.0202857156, 0.0293942522, 0.0559746008, 0.1306868691, 0.3369557605");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2024948392;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013600159, 0.0036992867, 0.0100621777, 0.0273694440, 0.0744457598, 0.2024948392");
                    values("0.0109099000, 0.0132152000, 0.0191483000, 0.0347069000, 0.0765639000, 0.1901790000, 0.4991160000", \
                        "0.0148518000, 0.0177814000, 0.0238939000, 0.0395429000, 0.0814628000, 0.1951110000, 0.5040630000", \
                        "0.0197288000, 0.0243439000, 0.0336802000, 0.0508793000, 0.0928333000, 0.2065030000, 0.5154720000", \
                        "0.0249436000, 0.0321093000, 0.0467160000, 0.0732091000, 0.1193390000, 0.2329000000, 0.5418120000", \
                        "0.0283215000, 0.0393169000, 0.0618262000, 0.1030500000, 0.1729950000, 0.2942790000, 0.6027660000", \
                        "0.0235162000, 0.0402214000, 0.0745856000, 0.1379510000, 0.2465090000, 0.4250200000, 0.7443730000", \
                        "-0.0052310200, 0.0195319000, 0.0712257000, 0.1676900000, 0.3345480000, 0.6112770000, 1.0605600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013600159, 0.0036992867, 0.0100621777, 0.0273694440, 0.0744457598, 0.2024948392");
                    values("0.0167235000, 0.0214463000, 0.0337038000, 0.0655904000, 0.1506460000, 0.3809410000, 1.0068600000", \
                        "0.0219919000, 0.0264756000, 0.0385357000, 0.0705425000, 0.1558760000, 0.3863590000, 1.0123700000", \
                        "0.0321893000, 0.0383967000, 0.0509729000, 0.0826878000, 0.1681610000, 0.3988970000, 1.0250700000", \
                        "0.0465409000, 0.0564831000, 0.0763579000, 0.1121050000, 0.1971930000, 0.4280330000, 1.0544000000", \
                        "0.0672257000, 0.0824500000, 0.1138670000, 0.1703320000, 0.2657170000, 0.4959830000, 1.1222700000", \
                        "0.1006970000, 0.1222020000, 0.1685270000, 0.2567140000, 0.4054060000, 0.6546100000, 1.2798700000", \
                        "0.1607340000, 0.1901680000, 0.2546540000, 0.3833390000, 0.6153730000, 0.9932150000, 1.6459900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013600159, 0.0036992867, 0.0100621777, 0.0273694440, 0.0744457598, 0.2024948392");
                    values("0.0052572900, 0.0079667700, 0.0153382000, 0.0353878000, 0.0899195000, 0.2382520000, 0.6417250000", \
                        "0.0076434400, 0.0095502200, 0.0157561000, 0.0353873000, 0.0899261000, 0.2382540000, 0.6417250000", \
                        "0.0126734000, 0.0155949000, 0.0216959000, 0.0373267000, 0.0899385000, 0.2382700000, 0.6417300000", \
                        "0.0216449000, 0.0261295000, 0.0351988000, 0.0521112000, 0.0944624000, 0.2382950000, 0.6417450000", \
                        "0.0378960000, 0.0447003000, 0.0585105000, 0.0838617000, 0.1282440000, 0.2462950000, 0.6418180000", \
                        "0.0686283000, 0.0789306000, 0.0997850000, 0.1381240000, 0.2046670000, 0.3184710000, 0.6530070000", \
                        "0.1287970000, 0.1442100000, 0.1760070000, 0.2340560000, 0.3345280000, 0.5043490000, 0.8002720000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013600159, 0.0036992867, 0.0100621777, 0.0273694440, 0.0744457598, 0.2024948392");
                    values("0.0123392000, 0.0185402000, 0.0354070000, 0.0812833000, 0.2060690000, 0.5454940000, 1.4687400000", \
                        "0.0130731000, 0.0185953000, 0.0354065000, 0.0812840000, 0.2060720000, 0.5454950000, 1.4687400000", \
                        "0.0202434000, 0.0242600000, 0.0374764000, 0.0812860000, 0.2060750000, 0.5455000000, 1.4687400000", \
                        "0.0321886000, 0.0390705000, 0.0530226000, 0.0874147000, 0.2060720000, 0.5455130000, 1.4687500000", \
                        "0.0512218000, 0.0624703000, 0.0844846000, 0.1232290000, 0.2187650000, 0.5455080000, 1.4687800000", \
                        "0.0819820000, 0.0986195000, 0.1338950000, 0.1964410000, 0.2981950000, 0.5672240000, 1.4687600000", \
                        "0.1404450000, 0.1621980000, 0.2117380000, 0.3103680000, 0.4745080000, 0.7360130000, 1.5000100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
