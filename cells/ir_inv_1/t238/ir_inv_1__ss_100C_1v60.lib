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
            capacitance : 0.0026934375;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025943562;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027925187;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441567, 0.0030958518, 0.0077034497, 0.0191685971, 0.0476974775, 0.1186862732");
                    values("-0.0019544576, -0.0028248038, -0.0051073095, -0.0109442028, -0.0255916763, -0.0620964608, -0.1529570681", \
                        "-0.0021515952, -0.0029915526, -0.0052199687, -0.0110073660, -0.0256175371, -0.0621072336, -0.1529614169", \
                        "-0.0023719840, -0.0032124566, -0.0054052183, -0.0111184764, -0.0256746651, -0.0621306688, -0.1529711465", \
                        "-0.0025462560, -0.0034191766, -0.0056325303, -0.0113057356, -0.0257842747, -0.0621841344, -0.1529935433", \
                        "-0.0025826240, -0.0035032566, -0.0057904023, -0.0115146396, -0.0259548139, -0.0622810416, -0.1530416041", \
                        "-0.0023390080, -0.0033200726, -0.0057128983, -0.0115781116, -0.0261115835, -0.0624179920, -0.1531177977", \
                        "-0.0014074016, -0.0024806902, -0.0050413847, -0.0111523292, -0.0259606123, -0.0624500096, -0.1531821481");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441567, 0.0030958518, 0.0077034497, 0.0191685971, 0.0476974775, 0.1186862732");
                    values("0.0069249600, 0.0079896554, 0.0104923657, 0.0164903044, 0.0312195557, 0.0677603488, 0.1586303703", \
                        "0.0067326240, 0.0077928714, 0.0103272457, 0.0163872644, 0.0311677157, 0.0677366688, 0.1586191703", \
                        "0.0065881120, 0.0076159434, 0.0101272777, 0.0162207044, 0.0310691557, 0.0676853088, 0.1585951703", \
                        "0.0065313760, 0.0075215434, 0.0099745897, 0.0160272644, 0.0309091557, 0.0675944288, 0.1585423703", \
                        "0.0066055040, 0.0075612714, 0.0099509897, 0.0159139844, 0.0307345957, 0.0674504288, 0.1584687703", \
                        "0.0069431360, 0.0078612554, 0.0101797577, 0.0160272644, 0.0307021157, 0.0673189088, 0.1583535703", \
                        "0.0079351840, 0.0087924394, 0.0110045737, 0.0166835844, 0.0311195557, 0.0674670688, 0.1583183703");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1186862732;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441567, 0.0030958518, 0.0077034497, 0.0191685971, 0.0476974775, 0.1186862732");
                    values("0.0183249000, 0.0218677000, 0.0302775000, 0.0506100000, 0.1007440000, 0.2252400000, 0.5349080000", \
                        "0.0239625000, 0.0275747000, 0.0361344000, 0.0566300000, 0.1068520000, 0.2313950000, 0.5410830000", \
                        "0.0363715000, 0.0409861000, 0.0499359000, 0.0706011000, 0.1209920000, 0.2455920000, 0.5553220000", \
                        "0.0559366000, 0.0636496000, 0.0782929000, 0.1032090000, 0.1537070000, 0.2784430000, 0.5881610000", \
                        "0.0858554000, 0.0987744000, 0.1232280000, 0.1645810000, 0.2295450000, 0.3543570000, 0.6641190000", \
                        "0.1302790000, 0.1518600000, 0.1927350000, 0.2616710000, 0.3689040000, 0.5300740000, 0.8395620000", \
                        "0.1946460000, 0.2298850000, 0.2972870000, 0.4119260000, 0.5902590000, 0.8552960000, 1.2458200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441567, 0.0030958518, 0.0077034497, 0.0191685971, 0.0476974775, 0.1186862732");
                    values("0.0282066000, 0.0351255000, 0.0514327000, 0.0905274000, 0.1864940000, 0.4245140000, 1.0164100000", \
                        "0.0332338000, 0.0400945000, 0.0565398000, 0.0959705000, 0.1922170000, 0.4303970000, 1.0223700000", \
                        "0.0465276000, 0.0531231000, 0.0693563000, 0.1089210000, 0.2055440000, 0.4439830000, 1.0361100000", \
                        "0.0699405000, 0.0805760000, 0.1006050000, 0.1399160000, 0.2366580000, 0.4754840000, 1.0678000000", \
                        "0.1015200000, 0.1197650000, 0.1539470000, 0.2108710000, 0.3095770000, 0.5484810000, 1.1411600000", \
                        "0.1396260000, 0.1699210000, 0.2276690000, 0.3245810000, 0.4726680000, 0.7180390000, 1.3106700000", \
                        "0.1802630000, 0.2270540000, 0.3193070000, 0.4802310000, 0.7312040000, 1.0973300000, 1.7029700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441567, 0.0030958518, 0.0077034497, 0.0191685971, 0.0476974775, 0.1186862732");
                    values("0.0104410000, 0.0147685000, 0.0255381000, 0.0523373000, 0.1190170000, 0.2849420000, 0.6978150000", \
                        "0.0104411000, 0.0147687000, 0.0255373000, 0.0523385000, 0.1190230000, 0.2849430000, 0.6978160000", \
                        "0.0150167000, 0.0179364000, 0.0266907000, 0.0523371000, 0.1190230000, 0.2849550000, 0.6978180000", \
                        "0.0260180000, 0.0304961000, 0.0392947000, 0.0584610000, 0.1191680000, 0.2849480000, 0.6978310000", \
                        "0.0468258000, 0.0538611000, 0.0672032000, 0.0907030000, 0.1369030000, 0.2855430000, 0.6978590000", \
                        "0.0855062000, 0.0970502000, 0.1184160000, 0.1545460000, 0.2137170000, 0.3275130000, 0.6987500000", \
                        "0.1566330000, 0.1761400000, 0.2118460000, 0.2703980000, 0.3619630000, 0.5066210000, 0.7904660000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441567, 0.0030958518, 0.0077034497, 0.0191685971, 0.0476974775, 0.1186862732");
                    values("0.0231036000, 0.0322715000, 0.0550835000, 0.1118490000, 0.2530970000, 0.6045680000, 1.4791400000", \
                        "0.0231038000, 0.0322716000, 0.0550840000, 0.1118480000, 0.2530980000, 0.6045680000, 1.4791400000", \
                        "0.0255673000, 0.0332884000, 0.0550841000, 0.1118500000, 0.2530980000, 0.6045700000, 1.4791400000", \
                        "0.0420119000, 0.0485810000, 0.0638169000, 0.1130030000, 0.2531000000, 0.6045720000, 1.4791400000", \
                        "0.0713857000, 0.0823021000, 0.1027470000, 0.1402680000, 0.2577970000, 0.6045690000, 1.4791600000", \
                        "0.1208130000, 0.1397990000, 0.1742810000, 0.2304370000, 0.3247100000, 0.6155880000, 1.4791500000", \
                        "0.1988540000, 0.2311900000, 0.2917800000, 0.3894040000, 0.5334390000, 0.7677550000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
