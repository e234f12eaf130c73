library ("ir_t272_ir_dly4_1__ff_n40C_1v95") {
    /* ir_dly4_1, template t272, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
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

    cell ("ir_dly4_1") {
        leakage_power () {
            value : 0.0452006100;
            when : "!A";
        }
        leakage_power () {
            value : 0.0452006100;
            when : "A";
        }
        area : 16.2656000000;
        cell_leakage_power : 0.0452006100;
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
            capacitance : 0.0014588231;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014099897;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015076564;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457346, 0.0031037092, 0.0077327958, 0.0192660220, 0.0480006992, 0.1195922607");
                    values("0.0552793800, 0.0535526722, 0.0495956828, 0.0404736620, 0.0184583657, -0.0361621294, -0.1723272607", \
                        "0.0550529850, 0.0533229622, 0.0493653878, 0.0402412220, 0.0182251457, -0.0363947644, -0.1725602857", \
                        "0.0548542800, 0.0531240622, 0.0491629778, 0.0400370570, 0.0180205907, -0.0366108244, -0.1727693257", \
                        "0.0548223000, 0.0530930572, 0.0491341178, 0.0400122920, 0.0179979707, -0.0366227194, -0.1727952607", \
                        "0.0552659250, 0.0535390222, 0.0495830078, 0.0404676170, 0.0184536857, -0.0361652494, -0.1723385707", \
                        "0.0570864450, 0.0553607122, 0.0514070378, 0.0422904770, 0.0202783007, -0.0343421944, -0.1705086907", \
                        "0.0625097850, 0.0607836622, 0.0568288178, 0.0477128420, 0.0257002757, -0.0289229494, -0.1650884707");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457346, 0.0031037092, 0.0077327958, 0.0192660220, 0.0480006992, 0.1195922607");
                    values("0.0515324550, 0.0529261372, 0.0564479828, 0.0652768820, 0.0872777657, 0.1420561706, 0.2783655143", \
                        "0.0514905300, 0.0528746572, 0.0563877278, 0.0651945920, 0.0871935257, 0.1419840206, 0.2782875143", \
                        "0.0513228300, 0.0526923322, 0.0561814178, 0.0649734620, 0.0869608907, 0.1417090706, 0.2779755143", \
                        "0.0509070900, 0.0522685972, 0.0557397428, 0.0645023420, 0.0864691007, 0.1412605706, 0.2776108643", \
                        "0.0506892750, 0.0520459072, 0.0555069128, 0.0642505970, 0.0862146257, 0.1410090206, 0.2773047143", \
                        "0.0517847850, 0.0531412222, 0.0565996928, 0.0653642420, 0.0873124757, 0.1420971206, 0.2784045143", \
                        "0.0569712000, 0.0583268572, 0.0617863028, 0.0705370070, 0.0925020107, 0.1472763206, 0.2836012643");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1195922607;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457346, 0.0031037092, 0.0077327958, 0.0192660220, 0.0480006992, 0.1195922607");
                    values("0.8568100000, 0.8667710000, 0.8865070000, 0.9228560000, 0.9885590000, 1.1136000000, 1.3725500000", \
                        "0.8612900000, 0.8712060000, 0.8908630000, 0.9271130000, 0.9927660000, 1.1178100000, 1.3767500000", \
                        "0.8726930000, 0.8825440000, 0.9020810000, 0.9381830000, 1.0037600000, 1.1287800000, 1.3877300000", \
                        "0.9001290000, 0.9099200000, 0.9293440000, 0.9653100000, 1.0308300000, 1.1558600000, 1.4148000000", \
                        "0.9618540000, 0.9716250000, 0.9910120000, 1.0269300000, 1.0924300000, 1.2174600000, 1.4764300000", \
                        "1.0750200000, 1.0847900000, 1.1041800000, 1.1401000000, 1.2055900000, 1.3306300000, 1.5896200000", \
                        "1.2643400000, 1.2741100000, 1.2935000000, 1.3294300000, 1.3949400000, 1.5199900000, 1.7789900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457346, 0.0031037092, 0.0077327958, 0.0192660220, 0.0480006992, 0.1195922607");
                    values("1.0312900000, 1.0428600000, 1.0668600000, 1.1159200000, 1.2221800000, 1.4725500000, 2.0825100000", \
                        "1.0345900000, 1.0461600000, 1.0701600000, 1.1192100000, 1.2254700000, 1.4758400000, 2.0858000000", \
                        "1.0399800000, 1.0515500000, 1.0755500000, 1.1246000000, 1.2308600000, 1.4812100000, 2.0911700000", \
                        "1.0488700000, 1.0604500000, 1.0844400000, 1.1335000000, 1.2397600000, 1.4901500000, 2.1001200000", \
                        "1.0602300000, 1.0718000000, 1.0958000000, 1.1448600000, 1.2511200000, 1.5015100000, 2.1115600000", \
                        "1.0658100000, 1.0773800000, 1.1013800000, 1.1504400000, 1.2567000000, 1.5071000000, 2.1171500000", \
                        "1.0478400000, 1.0594200000, 1.0834200000, 1.1324800000, 1.2387400000, 1.4891400000, 2.0991900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457346, 0.0031037092, 0.0077327958, 0.0192660220, 0.0480006992, 0.1195922607");
                    values("0.0475337000, 0.0536906000, 0.0665636000, 0.0926076000, 0.1471400000, 0.2680650000, 0.5584670000", \
                        "0.0475356000, 0.0536917000, 0.0665643000, 0.0926116000, 0.1471450000, 0.2680670000, 0.5584700000", \
                        "0.0475361000, 0.0536907000, 0.0665658000, 0.0926129000, 0.1471470000, 0.2680790000, 0.5584730000", \
                        "0.0475377000, 0.0536915000, 0.0665641000, 0.0926105000, 0.1471450000, 0.2680870000, 0.5584910000", \
                        "0.0475383000, 0.0536912000, 0.0665645000, 0.0926105000, 0.1471460000, 0.2680850000, 0.5584910000", \
                        "0.0475375000, 0.0536936000, 0.0665683000, 0.0926151000, 0.1471490000, 0.2680890000, 0.5584930000", \
                        "0.0475501000, 0.0537022000, 0.0665802000, 0.0926371000, 0.1471890000, 0.2681280000, 0.5585560000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457346, 0.0031037092, 0.0077327958, 0.0192660220, 0.0480006992, 0.1195922607");
                    values("0.0386701000, 0.0493175000, 0.0730445000, 0.1282390000, 0.2664350000, 0.6182080000, 1.4999800000", \
                        "0.0386731000, 0.0493213000, 0.0730512000, 0.1282460000, 0.2664370000, 0.6182090000, 1.4999800000", \
                        "0.0386819000, 0.0493151000, 0.0730494000, 0.1282460000, 0.2664360000, 0.6182140000, 1.4999800000", \
                        "0.0386794000, 0.0493219000, 0.0730501000, 0.1282440000, 0.2664370000, 0.6182160000, 1.4999800000", \
                        "0.0386784000, 0.0493221000, 0.0730504000, 0.1282410000, 0.2664400000, 0.6182140000, 1.4999900000", \
                        "0.0386780000, 0.0493207000, 0.0730513000, 0.1282450000, 0.2664380000, 0.6182180000, 1.5000000000", \
                        "0.0386873000, 0.0493302000, 0.0730634000, 0.1282570000, 0.2664490000, 0.6182270000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
