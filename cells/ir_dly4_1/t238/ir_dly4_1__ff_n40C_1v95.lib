library ("ir_t238_ir_dly4_1__ff_n40C_1v95") {
    /* ir_dly4_1, template t238, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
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
        area : 14.2324000000;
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
            capacitance : 0.0016173795;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015550462;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016797128;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457830, 0.0031039505, 0.0077336976, 0.0192690179, 0.0480100298, 0.1196201574");
                    values("0.0552169800, 0.0534862801, 0.0495236590, 0.0404035024, 0.0183920246, -0.0362340791, -0.1724294393", \
                        "0.0549558750, 0.0532218601, 0.0492586540, 0.0401357674, 0.0181190246, -0.0365023991, -0.1726973693", \
                        "0.0547230450, 0.0529886401, 0.0490232890, 0.0399017674, 0.0178867796, -0.0367406891, -0.1729372193", \
                        "0.0546707850, 0.0529375501, 0.0489745390, 0.0398547724, 0.0178432946, -0.0367849541, -0.1729805093", \
                        "0.0551060250, 0.0533751301, 0.0494154340, 0.0402989824, 0.0182915996, -0.0363360641, -0.1725394193", \
                        "0.0569244000, 0.0551935051, 0.0512357590, 0.0421210624, 0.0201103646, -0.0345126191, -0.1707077843", \
                        "0.0623459850, 0.0606154801, 0.0566567590, 0.0475420624, 0.0255327296, -0.0290927891, -0.1652906843");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457830, 0.0031039505, 0.0077336976, 0.0192690179, 0.0480100298, 0.1196201574");
                    values("0.0510876600, 0.0524785201, 0.0559984390, 0.0648352474, 0.0868413146, 0.1416386809, 0.2779907257", \
                        "0.0510361800, 0.0524211901, 0.0559296040, 0.0647435974, 0.0867599996, 0.1415587309, 0.2779049257", \
                        "0.0508491750, 0.0522213151, 0.0557156890, 0.0645164224, 0.0864914846, 0.1413032809, 0.2776533757", \
                        "0.0504115950, 0.0517730101, 0.0552428140, 0.0640164424, 0.0859899446, 0.1408021309, 0.2771873257", \
                        "0.0501664800, 0.0515245801, 0.0549822940, 0.0637383724, 0.0857095346, 0.1404998809, 0.2768675257", \
                        "0.0512475600, 0.0526029301, 0.0560639590, 0.0648169174, 0.0867876896, 0.1415938309, 0.2779907257", \
                        "0.0564273450, 0.0577862251, 0.0612456940, 0.0700037224, 0.0919746896, 0.1467632809, 0.2831172757");
                }
                related_pin : "A";
            }
            max_capacitance : 0.1196201574;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457830, 0.0031039505, 0.0077336976, 0.0192690179, 0.0480100298, 0.1196201574");
                    values("0.8508260000, 0.8607630000, 0.8804260000, 0.9166070000, 0.9820460000, 1.1067700000, 1.3654500000", \
                        "0.8551710000, 0.8650650000, 0.8846480000, 0.9207310000, 0.9861210000, 1.1108400000, 1.3695200000", \
                        "0.8664560000, 0.8762860000, 0.8957480000, 0.9316850000, 0.9970020000, 1.1217000000, 1.3803800000", \
                        "0.8938400000, 0.9036090000, 0.9229600000, 0.9587610000, 1.0240200000, 1.1487300000, 1.4074000000", \
                        "0.9556120000, 0.9653600000, 0.9846760000, 1.0204300000, 1.0856700000, 1.2103800000, 1.4690800000", \
                        "1.0688500000, 1.0786000000, 1.0979100000, 1.1336700000, 1.1989100000, 1.3236200000, 1.5823400000", \
                        "1.2580200000, 1.2677700000, 1.2870800000, 1.3228400000, 1.3880900000, 1.5128200000, 1.7715500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457830, 0.0031039505, 0.0077336976, 0.0192690179, 0.0480100298, 0.1196201574");
                    values("1.0226600000, 1.0342200000, 1.0582000000, 1.1071900000, 1.2133900000, 1.4637700000, 2.0738300000", \
                        "1.0260000000, 1.0375800000, 1.0615500000, 1.1105400000, 1.2167400000, 1.4671100000, 2.0771800000", \
                        "1.0314400000, 1.0430200000, 1.0669900000, 1.1159800000, 1.2221800000, 1.4725300000, 2.0825900000", \
                        "1.0403600000, 1.0519300000, 1.0759100000, 1.1249000000, 1.2311000000, 1.4814900000, 2.0915700000", \
                        "1.0517600000, 1.0633400000, 1.0873100000, 1.1363100000, 1.2425100000, 1.4929000000, 2.1030500000", \
                        "1.0574300000, 1.0690100000, 1.0929800000, 1.1419800000, 1.2481800000, 1.4985700000, 2.1087300000", \
                        "1.0397000000, 1.0512800000, 1.0752500000, 1.1242500000, 1.2304600000, 1.4808500000, 2.0909900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457830, 0.0031039505, 0.0077336976, 0.0192690179, 0.0480100298, 0.1196201574");
                    values("0.0472112000, 0.0533310000, 0.0661362000, 0.0920827000, 0.1465380000, 0.2674630000, 0.5580850000", \
                        "0.0472147000, 0.0533302000, 0.0661375000, 0.0920886000, 0.1465440000, 0.2674660000, 0.5580880000", \
                        "0.0472136000, 0.0533319000, 0.0661381000, 0.0920851000, 0.1465470000, 0.2674770000, 0.5580940000", \
                        "0.0472149000, 0.0533317000, 0.0661392000, 0.0920881000, 0.1465450000, 0.2674830000, 0.5581230000", \
                        "0.0472154000, 0.0533296000, 0.0661380000, 0.0920867000, 0.1465450000, 0.2674830000, 0.5581420000", \
                        "0.0472173000, 0.0533328000, 0.0661390000, 0.0920877000, 0.1465460000, 0.2674850000, 0.5581450000", \
                        "0.0472252000, 0.0533381000, 0.0661434000, 0.0921041000, 0.1465820000, 0.2675300000, 0.5581600000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012457830, 0.0031039505, 0.0077336976, 0.0192690179, 0.0480100298, 0.1196201574");
                    values("0.0381773000, 0.0488303000, 0.0725615000, 0.1277740000, 0.2660500000, 0.6179480000, 1.4999900000", \
                        "0.0381888000, 0.0488295000, 0.0725651000, 0.1277800000, 0.2660520000, 0.6179490000, 1.4999900000", \
                        "0.0381878000, 0.0488338000, 0.0725662000, 0.1277800000, 0.2660550000, 0.6179550000, 1.4999900000", \
                        "0.0381893000, 0.0488334000, 0.0725655000, 0.1277780000, 0.2660550000, 0.6179580000, 1.5000000000", \
                        "0.0381831000, 0.0488298000, 0.0725662000, 0.1277810000, 0.2660560000, 0.6179530000, 1.5000000000", \
                        "0.0381898000, 0.0488312000, 0.0725674000, 0.1277790000, 0.2660560000, 0.6179560000, 1.5000000000", \
                        "0.0381899000, 0.0488396000, 0.0725722000, 0.1277870000, 0.2660620000, 0.6179610000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
