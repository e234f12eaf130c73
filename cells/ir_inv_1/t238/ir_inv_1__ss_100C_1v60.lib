library ("ir_t238_ir_inv_1__ss_100C_1v60") {
    /* ir_inv_1, template t238, corner ss_100C_1v60: section ss of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 100.0 C, VDD 1.6 V; */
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

    cell ("ir_inv_1") {
        leakage_power () {
            value : 0.0019376320;
            when : "!A";
        }
        leakage_power () {
            value : 0.0177350400;
            when : "A";
        }
        area : 3.2844000000;
        cell_leakage_power : 0.0098363360;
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
            capacitance : 0.0027382531;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0026305875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028459188;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012443200, 0.0030966644, 0.0077064826, 0.0191786603, 0.0477287800, 0.1187797480");
                    values("-0.0020700736, -0.0029300528, -0.0052034152, -0.0110395649, -0.0256939076, -0.0622251408, -0.1531649990", \
                        "-0.0022711360, -0.0031048208, -0.0053214008, -0.0111037681, -0.0257203460, -0.0622360448, -0.1531693942", \
                        "-0.0025020320, -0.0033312896, -0.0055139528, -0.0112204801, -0.0257788964, -0.0622602384, -0.1531794182", \
                        "-0.0026740640, -0.0035426016, -0.0057475384, -0.0114140033, -0.0258922868, -0.0623154432, -0.1532024886", \
                        "-0.0027058400, -0.0036257216, -0.0059102584, -0.0116301697, -0.0260695396, -0.0624156208, -0.1532498310", \
                        "-0.0024552160, -0.0034380416, -0.0058323064, -0.0116977377, -0.0262335172, -0.0625583568, -0.1533303238", \
                        "-0.0015119328, -0.0025898656, -0.0051562136, -0.0112724833, -0.0260877460, -0.0625974880, -0.1534006246");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012443200, 0.0030966644, 0.0077064826, 0.0191786603, 0.0477287800, 0.1187797480");
                    values("0.0068093280, 0.0078880704, 0.0104058216, 0.0164142623, 0.0311553148, 0.0677246016, 0.1586739226", \
                        "0.0066148480, 0.0076850784, 0.0102328136, 0.0163065823, 0.0311017148, 0.0677001216, 0.1586627226", \
                        "0.0064731680, 0.0075056064, 0.0100260776, 0.0161333023, 0.0309993148, 0.0676470016, 0.1586387226", \
                        "0.0064201440, 0.0074123744, 0.0098700776, 0.0159329823, 0.0308330748, 0.0675537216, 0.1585843226", \
                        "0.0064983040, 0.0074544864, 0.0098461896, 0.0158155423, 0.0306516348, 0.0674028416, 0.1585059226", \
                        "0.0068404960, 0.0077577504, 0.0100763016, 0.0159272223, 0.0306140348, 0.0672647616, 0.1583859226", \
                        "0.0078408800, 0.0086948384, 0.0109043176, 0.0165841823, 0.0310292348, 0.0674070016, 0.1583443226");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1187797480;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012443200, 0.0030966644, 0.0077064826, 0.0191786603, 0.0477287800, 0.1187797480");
                    values("0.0180499000, 0.0216311000, 0.0300794000, 0.0504406000, 0.1006130000, 0.2252040000, 0.5351450000", \
                        "0.0236631000, 0.0273121000, 0.0359183000, 0.0564529000, 0.1067170000, 0.2313580000, 0.5413190000", \
                        "0.0359050000, 0.0406418000, 0.0496977000, 0.0704094000, 0.1208520000, 0.2455520000, 0.5555570000", \
                        "0.0550649000, 0.0629790000, 0.0778677000, 0.1029980000, 0.1535540000, 0.2783980000, 0.5883940000", \
                        "0.0842899000, 0.0975473000, 0.1224110000, 0.1641360000, 0.2293640000, 0.3543010000, 0.6643460000", \
                        "0.1275440000, 0.1496880000, 0.1912500000, 0.2608130000, 0.3685070000, 0.5299990000, 0.8397800000", \
                        "0.1900690000, 0.2261920000, 0.2946940000, 0.4103640000, 0.5894810000, 0.8550700000, 1.2460300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012443200, 0.0030966644, 0.0077064826, 0.0191786603, 0.0477287800, 0.1187797480");
                    values("0.0275971000, 0.0346031000, 0.0510056000, 0.0901734000, 0.1862220000, 0.4244270000, 1.0168500000", \
                        "0.0326220000, 0.0395395000, 0.0560707000, 0.0955900000, 0.1919320000, 0.4303060000, 1.0228000000", \
                        "0.0459543000, 0.0525711000, 0.0688553000, 0.1085030000, 0.2052380000, 0.4438820000, 1.0365400000", \
                        "0.0687776000, 0.0796924000, 0.1000490000, 0.1394630000, 0.2363170000, 0.4753630000, 1.0682200000", \
                        "0.0993552000, 0.1180850000, 0.1528480000, 0.2102800000, 0.3092000000, 0.5483270000, 1.1415700000", \
                        "0.1358570000, 0.1669110000, 0.2256150000, 0.3234120000, 0.4721420000, 0.7178480000, 1.3110400000", \
                        "0.1743150000, 0.2221330000, 0.3157530000, 0.4780660000, 0.7301420000, 1.0970400000, 1.7033000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012443200, 0.0030966644, 0.0077064826, 0.0191786603, 0.0477287800, 0.1187797480");
                    values("0.0099102000, 0.0142395000, 0.0250120000, 0.0518241000, 0.1185450000, 0.2845930000, 0.6978280000", \
                        "0.0099098700, 0.0142395000, 0.0250115000, 0.0518244000, 0.1185520000, 0.2845940000, 0.6978290000", \
                        "0.0145615000, 0.0175004000, 0.0261902000, 0.0518260000, 0.1185480000, 0.2846080000, 0.6978320000", \
                        "0.0253365000, 0.0299195000, 0.0388391000, 0.0579915000, 0.1186920000, 0.2846040000, 0.6978470000", \
                        "0.0457566000, 0.0529841000, 0.0665399000, 0.0902233000, 0.1364630000, 0.2851920000, 0.6978690000", \
                        "0.0837804000, 0.0956663000, 0.1174110000, 0.1538550000, 0.2132550000, 0.3271640000, 0.6987510000", \
                        "0.1537890000, 0.1738800000, 0.2102550000, 0.2693610000, 0.3613120000, 0.5062600000, 0.7904040000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012443200, 0.0030966644, 0.0077064826, 0.0191786603, 0.0477287800, 0.1187797480");
                    values("0.0219796000, 0.0311491000, 0.0539698000, 0.1107620000, 0.2520970000, 0.6038290000, 1.4791600000", \
                        "0.0219799000, 0.0311494000, 0.0539700000, 0.1107620000, 0.2520990000, 0.6038310000, 1.4791700000", \
                        "0.0246022000, 0.0322353000, 0.0539699000, 0.1107630000, 0.2521000000, 0.6038340000, 1.4791700000", \
                        "0.0410001000, 0.0478806000, 0.0628802000, 0.1119430000, 0.2520980000, 0.6038320000, 1.4791700000", \
                        "0.0697800000, 0.0810041000, 0.1017890000, 0.1394040000, 0.2568310000, 0.6038340000, 1.4791900000", \
                        "0.1180980000, 0.1376480000, 0.1727760000, 0.2294530000, 0.3239190000, 0.6148690000, 1.4791700000", \
                        "0.1943960000, 0.2275610000, 0.2892300000, 0.3878350000, 0.5325230000, 0.7671330000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
