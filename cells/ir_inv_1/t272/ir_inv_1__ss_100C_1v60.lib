library ("ir_t272_ir_inv_1__ss_100C_1v60") {
    /* ir_inv_1, template t272, corner ss_100C_1v60: section ss of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 100.0 C, VDD 1.6 V; */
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
            value : 0.0022439680;
            when : "!A";
        }
        leakage_power () {
            value : 0.2254544000;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.1138491840;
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
            capacitance : 0.0021646906;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021307250;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021986563;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012573919, 0.0031620685, 0.0079519184, 0.0199973549, 0.0502890223, 0.1264660138");
                    values("-0.0020479008, -0.0029434136, -0.0053015773, -0.0113741500, -0.0267615487, -0.0655218094, -0.1630221537", \
                        "-0.0022398752, -0.0031110824, -0.0054169997, -0.0114358924, -0.0267889935, -0.0655330830, -0.1630267425", \
                        "-0.0024612800, -0.0033280856, -0.0056029117, -0.0115546556, -0.0268492943, -0.0655585518, -0.1630371569", \
                        "-0.0026277280, -0.0035281176, -0.0058246797, -0.0117427948, -0.0269625407, -0.0656136190, -0.1630603201", \
                        "-0.0026569920, -0.0036021016, -0.0059706157, -0.0119457516, -0.0271388495, -0.0657161214, -0.1631082769", \
                        "-0.0023863840, -0.0034002616, -0.0058795277, -0.0119972556, -0.0272920383, -0.0658593486, -0.1631920209", \
                        "-0.0012849664, -0.0024351096, -0.0051444573, -0.0115527852, -0.0271366719, -0.0658991310, -0.1632702913");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012573919, 0.0031620685, 0.0079519184, 0.0199973549, 0.0502890223, 0.1264660138");
                    values("0.0070087680, 0.0080488424, 0.0105589683, 0.0167431444, 0.0321867457, 0.0709713314, 0.1684803023", \
                        "0.0068684160, 0.0079201704, 0.0104672563, 0.0166892244, 0.0321614657, 0.0709594914, 0.1684755023", \
                        "0.0067457280, 0.0077811944, 0.0103336883, 0.0165977044, 0.0321126657, 0.0709335714, 0.1684611023", \
                        "0.0067072160, 0.0077075144, 0.0102168243, 0.0164735444, 0.0320285057, 0.0708921314, 0.1684323023", \
                        "0.0068287520, 0.0077905064, 0.0102307283, 0.0164055444, 0.0319310657, 0.0708250914, 0.1684019023", \
                        "0.0073055040, 0.0082197224, 0.0105702003, 0.0166031444, 0.0319721857, 0.0707876514, 0.1683715023", \
                        "0.0086528640, 0.0094918984, 0.0117054163, 0.0175170644, 0.0325750657, 0.0710692514, 0.1684595023");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1264660138;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012573919, 0.0031620685, 0.0079519184, 0.0199973549, 0.0502890223, 0.1264660138");
                    values("0.0250648000, 0.0305707000, 0.0438936000, 0.0765784000, 0.1580930000, 0.3627020000, 0.8770680000", \
                        "0.0303272000, 0.0359474000, 0.0495009000, 0.0824402000, 0.1641050000, 0.3687920000, 0.8831940000", \
                        "0.0435604000, 0.0491873000, 0.0628444000, 0.0960798000, 0.1780300000, 0.3828400000, 0.8973120000", \
                        "0.0671790000, 0.0763698000, 0.0941685000, 0.1280320000, 0.2102660000, 0.4153450000, 0.9298770000", \
                        "0.1038360000, 0.1190660000, 0.1484410000, 0.1990290000, 0.2852050000, 0.4904470000, 1.0051800000", \
                        "0.1603100000, 0.1852490000, 0.2335770000, 0.3168540000, 0.4487150000, 0.6644550000, 1.1790400000", \
                        "0.2491270000, 0.2886770000, 0.3663290000, 0.5021560000, 0.7185750000, 1.0460700000, 1.5813000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012573919, 0.0031620685, 0.0079519184, 0.0199973549, 0.0502890223, 0.1264660138");
                    values("0.0258276000, 0.0322535000, 0.0477742000, 0.0859032000, 0.1810730000, 0.4200020000, 1.0206700000", \
                        "0.0308090000, 0.0372554000, 0.0529231000, 0.0912571000, 0.1865590000, 0.4255590000, 1.0262600000", \
                        "0.0433724000, 0.0497242000, 0.0652918000, 0.1037660000, 0.1992790000, 0.4383840000, 1.0391500000", \
                        "0.0625252000, 0.0734980000, 0.0943023000, 0.1332270000, 0.2288000000, 0.4680790000, 1.0688700000", \
                        "0.0855432000, 0.1040560000, 0.1391950000, 0.1982670000, 0.2976750000, 0.5368010000, 1.1376700000", \
                        "0.1065580000, 0.1364030000, 0.1944640000, 0.2937180000, 0.4473580000, 0.6964680000, 1.2967000000", \
                        "0.1126840000, 0.1575860000, 0.2478460000, 0.4090640000, 0.6660680000, 1.0466700000, 1.6655000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012573919, 0.0031620685, 0.0079519184, 0.0199973549, 0.0502890223, 0.1264660138");
                    values("0.0167453000, 0.0236711000, 0.0410887000, 0.0848950000, 0.1950580000, 0.4720950000, 1.1687800000", \
                        "0.0167452000, 0.0236710000, 0.0410896000, 0.0848964000, 0.1950620000, 0.4720960000, 1.1687900000", \
                        "0.0190454000, 0.0248018000, 0.0410891000, 0.0848962000, 0.1950620000, 0.4721020000, 1.1687900000", \
                        "0.0317687000, 0.0375405000, 0.0496204000, 0.0865706000, 0.1950610000, 0.4721050000, 1.1688000000", \
                        "0.0555204000, 0.0644087000, 0.0815836000, 0.1127400000, 0.2011650000, 0.4721070000, 1.1688100000", \
                        "0.0985975000, 0.1129110000, 0.1400190000, 0.1867570000, 0.2655860000, 0.4864050000, 1.1688100000", \
                        "0.1773170000, 0.2003290000, 0.2441730000, 0.3186950000, 0.4378810000, 0.6331750000, 1.1964900000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012573919, 0.0031620685, 0.0079519184, 0.0199973549, 0.0502890223, 0.1264660138");
                    values("0.0218647000, 0.0305643000, 0.0524430000, 0.1074640000, 0.2458330000, 0.5937990000, 1.4688600000", \
                        "0.0218651000, 0.0305643000, 0.0524428000, 0.1074650000, 0.2458340000, 0.5938000000, 1.4688600000", \
                        "0.0259015000, 0.0327021000, 0.0525455000, 0.1074650000, 0.2458340000, 0.5938050000, 1.4688600000", \
                        "0.0439451000, 0.0506264000, 0.0643653000, 0.1099440000, 0.2458360000, 0.5938100000, 1.4688800000", \
                        "0.0759359000, 0.0866675000, 0.1068810000, 0.1429290000, 0.2534950000, 0.5938050000, 1.4688700000", \
                        "0.1297940000, 0.1486940000, 0.1834660000, 0.2400410000, 0.3321210000, 0.6105430000, 1.4688800000", \
                        "0.2186730000, 0.2501090000, 0.3106240000, 0.4100650000, 0.5566400000, 0.7870870000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
