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
            value : 0.0019376320;
            when : "!A";
        }
        leakage_power () {
            value : 0.0177350400;
            when : "A";
        }
        area : 3.7536000000;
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
            capacitance : 0.0027374812;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0026392937;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028356687;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441033, 0.0030955861, 0.0077024578, 0.0191653066, 0.0476872429, 0.1186557138");
                    values("-0.0019414880, -0.0028132026, -0.0050962670, -0.0109336564, -0.0255782469, -0.0620741622, -0.1529087440", \
                        "-0.0021356608, -0.0029781690, -0.0052094254, -0.0109968052, -0.0256041061, -0.0620849334, -0.1529130944", \
                        "-0.0023588640, -0.0031977962, -0.0053928302, -0.0111075268, -0.0256611925, -0.0621083846, -0.1529228352", \
                        "-0.0025348000, -0.0034074282, -0.0056196782, -0.0112941860, -0.0257708053, -0.0621618838, -0.1529452576", \
                        "-0.0025734240, -0.0034938762, -0.0057804622, -0.0115041380, -0.0259414981, -0.0622588950, -0.1529930112", \
                        "-0.0023326080, -0.0033128522, -0.0057045102, -0.0115682020, -0.0260986725, -0.0623959974, -0.1530696528", \
                        "-0.0014052384, -0.0024768650, -0.0050353358, -0.0111437716, -0.0259482917, -0.0624283222, -0.1531342112");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441033, 0.0030955861, 0.0077024578, 0.0191653066, 0.0476872429, 0.1186557138");
                    values("0.0070021280, 0.0080646358, 0.0105632498, 0.0165613340, 0.0312872875, 0.0678193690, 0.1586598864", \
                        "0.0068089440, 0.0078684598, 0.0104003698, 0.0164582940, 0.0312356075, 0.0677956890, 0.1586518864", \
                        "0.0066625280, 0.0076894998, 0.0102001618, 0.0162915740, 0.0311370475, 0.0677441690, 0.1586278864", \
                        "0.0066039360, 0.0075939638, 0.0100466258, 0.0160981340, 0.0309768875, 0.0676542490, 0.1585734864", \
                        "0.0066764800, 0.0076323798, 0.0100220658, 0.0159843740, 0.0308020075, 0.0675089690, 0.1585014864", \
                        "0.0070123520, 0.0079309078, 0.0102497618, 0.0160968540, 0.0307690475, 0.0673774490, 0.1583862864", \
                        "0.0080014720, 0.0088598838, 0.0110730738, 0.0167523740, 0.0311860075, 0.0675251290, 0.1583510864");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1186557138;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441033, 0.0030955861, 0.0077024578, 0.0191653066, 0.0476872429, 0.1186557138");
                    values("0.0184814000, 0.0220178000, 0.0304212000, 0.0507486000, 0.1008730000, 0.2253380000, 0.5349170000", \
                        "0.0241208000, 0.0277271000, 0.0362794000, 0.0567691000, 0.1069800000, 0.2314920000, 0.5410930000", \
                        "0.0365888000, 0.0411647000, 0.0500816000, 0.0707402000, 0.1211200000, 0.2456890000, 0.5553310000", \
                        "0.0562965000, 0.0639442000, 0.0785069000, 0.1033470000, 0.1538340000, 0.2785400000, 0.5881700000", \
                        "0.0864551000, 0.0992633000, 0.1235800000, 0.1648080000, 0.2296770000, 0.3544540000, 0.6641280000", \
                        "0.1312760000, 0.1526720000, 0.1933200000, 0.2620440000, 0.3691170000, 0.5301730000, 0.8395710000", \
                        "0.1962620000, 0.2312130000, 0.2982500000, 0.4125430000, 0.5906080000, 0.8554530000, 1.2458300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441033, 0.0030955861, 0.0077024578, 0.0191653066, 0.0476872429, 0.1186557138");
                    values("0.0285106000, 0.0354155000, 0.0517090000, 0.0907922000, 0.1867390000, 0.4247000000, 1.0164300000", \
                        "0.0335308000, 0.0403838000, 0.0568176000, 0.0962354000, 0.1924610000, 0.4305830000, 1.0223900000", \
                        "0.0468095000, 0.0534039000, 0.0696320000, 0.1091860000, 0.2057880000, 0.4441680000, 1.0361300000", \
                        "0.0704406000, 0.0809819000, 0.1008980000, 0.1401790000, 0.2369010000, 0.4756690000, 1.0678200000", \
                        "0.1023720000, 0.1204550000, 0.1544370000, 0.2111810000, 0.3098190000, 0.5486650000, 1.1411800000", \
                        "0.1410200000, 0.1710680000, 0.2284960000, 0.3251030000, 0.4729600000, 0.7182210000, 1.3106800000", \
                        "0.1823820000, 0.2288420000, 0.3206460000, 0.4811030000, 0.7316930000, 1.0975500000, 1.7029800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441033, 0.0030955861, 0.0077024578, 0.0191653066, 0.0476872429, 0.1186557138");
                    values("0.0106199000, 0.0149466000, 0.0257164000, 0.0525108000, 0.1191770000, 0.2850610000, 0.6978160000", \
                        "0.0106199000, 0.0149463000, 0.0257166000, 0.0525120000, 0.1191820000, 0.2850630000, 0.6978170000", \
                        "0.0151508000, 0.0180630000, 0.0268468000, 0.0525104000, 0.1191840000, 0.2850730000, 0.6978190000", \
                        "0.0262195000, 0.0306618000, 0.0394214000, 0.0585994000, 0.1193250000, 0.2850680000, 0.6978330000", \
                        "0.0471464000, 0.0541189000, 0.0673903000, 0.0908280000, 0.1370220000, 0.2856580000, 0.6978610000", \
                        "0.0860384000, 0.0974711000, 0.1187110000, 0.1547350000, 0.2138310000, 0.3276040000, 0.6987350000", \
                        "0.1575350000, 0.1768520000, 0.2123370000, 0.2707010000, 0.3621350000, 0.5066970000, 0.7904880000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012441033, 0.0030955861, 0.0077024578, 0.0191653066, 0.0476872429, 0.1186557138");
                    values("0.0234827000, 0.0326497000, 0.0554593000, 0.1122150000, 0.2534360000, 0.6048210000, 1.4791400000", \
                        "0.0234827000, 0.0326493000, 0.0554598000, 0.1122160000, 0.2534380000, 0.6048210000, 1.4791400000", \
                        "0.0258647000, 0.0336209000, 0.0554598000, 0.1122150000, 0.2534380000, 0.6048220000, 1.4791400000", \
                        "0.0423224000, 0.0487804000, 0.0640991000, 0.1133470000, 0.2534380000, 0.6048260000, 1.4791500000", \
                        "0.0718880000, 0.0827018000, 0.1030330000, 0.1405210000, 0.2581080000, 0.6048240000, 1.4791600000", \
                        "0.1216950000, 0.1404920000, 0.1747530000, 0.2307300000, 0.3249390000, 0.6158270000, 1.4791500000", \
                        "0.2003310000, 0.2323930000, 0.2926190000, 0.3899030000, 0.5337080000, 0.7679240000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
