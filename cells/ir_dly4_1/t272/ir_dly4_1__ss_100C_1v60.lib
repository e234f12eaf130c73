library ("ir_t272_ir_dly4_1__ss_100C_1v60") {
    /* ir_dly4_1, template t272, corner ss_100C_1v60: section ss of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 100.0 C, VDD 1.6 V; */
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

    cell ("ir_dly4_1") {
        leakage_power () {
            value : 0.0082844480;
            when : "!A";
        }
        leakage_power () {
            value : 0.0082843200;
            when : "A";
        }
        area : 16.2656000000;
        cell_leakage_power : 0.0082843840;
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
            capacitance : 0.0012992938;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0012787500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013198375;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010648261, 0.0022677095, 0.0048294326, 0.0102850123, 0.0219035001, 0.0466468393");
                    values("0.0313707200, 0.0306384625, 0.0290979719, 0.0258472862, 0.0189345442, 0.0041731198, -0.0273183543", \
                        "0.0313203200, 0.0305864625, 0.0290462919, 0.0257946462, 0.0188809442, 0.0041161598, -0.0273778743", \
                        "0.0312289600, 0.0304962225, 0.0289528519, 0.0257012062, 0.0187876642, 0.0040230398, -0.0274857143", \
                        "0.0310987200, 0.0303643825, 0.0288232519, 0.0255671262, 0.0186547042, 0.0038851198, -0.0276426743", \
                        "0.0309508800, 0.0302165425, 0.0286750919, 0.0254212062, 0.0185055842, 0.0037406398, -0.0278146743", \
                        "0.0308100800, 0.0300749425, 0.0285344519, 0.0252796062, 0.0183675042, 0.0036023998, -0.0279658743", \
                        "0.0307862400, 0.0300512625, 0.0285120519, 0.0252583262, 0.0183438242, 0.0035823998, -0.0279871543");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010648261, 0.0022677095, 0.0048294326, 0.0102850123, 0.0219035001, 0.0466468393");
                    values("0.0295060800, 0.0302381425, 0.0317992519, 0.0351221662, 0.0421795042, 0.0571516798, 0.0888534857", \
                        "0.0294974400, 0.0302291825, 0.0317885319, 0.0351119262, 0.0421683042, 0.0571393598, 0.0888459657", \
                        "0.0294694400, 0.0302040625, 0.0317589319, 0.0350784862, 0.0421326242, 0.0571033598, 0.0888186057", \
                        "0.0293817600, 0.0301104625, 0.0316680519, 0.0349882462, 0.0420327842, 0.0570009598, 0.0887381257", \
                        "0.0291411200, 0.0298664625, 0.0314259719, 0.0347352862, 0.0417777442, 0.0567372798, 0.0884946057", \
                        "0.0287676800, 0.0294955825, 0.0310490119, 0.0343642462, 0.0413995042, 0.0563550398, 0.0881283657", \
                        "0.0284440000, 0.0291711025, 0.0307245319, 0.0340373662, 0.0410764642, 0.0560300798, 0.0877986057");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0466468393;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010648261, 0.0022677095, 0.0048294326, 0.0102850123, 0.0219035001, 0.0466468393");
                    values("2.5366100000, 2.5633800000, 2.6086900000, 2.6811600000, 2.7946800000, 2.9744100000, 3.2700300000", \
                        "2.5422500000, 2.5689800000, 2.6142800000, 2.6867500000, 2.8002000000, 2.9798700000, 3.2754700000", \
                        "2.5555300000, 2.5822400000, 2.6275000000, 2.6998700000, 2.8132300000, 2.9928000000, 3.2883700000", \
                        "2.5869800000, 2.6136600000, 2.6588500000, 2.7311300000, 2.8443200000, 3.0237100000, 3.3191800000", \
                        "2.6605500000, 2.6872000000, 2.7323400000, 2.8045200000, 2.9175500000, 3.0968200000, 3.3922600000", \
                        "2.8267900000, 2.8534300000, 2.8985400000, 2.9706900000, 3.0836700000, 3.2628900000, 3.5583400000", \
                        "3.1363300000, 3.1629700000, 3.2080900000, 3.2802300000, 3.3932200000, 3.5724400000, 3.8678900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010648261, 0.0022677095, 0.0048294326, 0.0102850123, 0.0219035001, 0.0466468393");
                    values("2.6985600000, 2.7270500000, 2.7777300000, 2.8644700000, 3.0143100000, 3.2889500000, 3.8311500000", \
                        "2.7052000000, 2.7338100000, 2.7844900000, 2.8712200000, 3.0210700000, 3.2957100000, 3.8379100000", \
                        "2.7197900000, 2.7484000000, 2.7990700000, 2.8857900000, 3.0356300000, 3.3102700000, 3.8524800000", \
                        "2.7496600000, 2.7782700000, 2.8289500000, 2.9156800000, 3.0655000000, 3.3401000000, 3.8822200000", \
                        "2.8091300000, 2.8377500000, 2.8884300000, 2.9751700000, 3.1250100000, 3.3996400000, 3.9418400000", \
                        "2.9253000000, 2.9539100000, 3.0045900000, 3.0913300000, 3.2411700000, 3.5158200000, 4.0580400000", \
                        "3.1256200000, 3.1542300000, 3.2049200000, 3.2916500000, 3.4415000000, 3.7161400000, 4.2583600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010648261, 0.0022677095, 0.0048294326, 0.0102850123, 0.0219035001, 0.0466468393");
                    values("0.1351600000, 0.1493210000, 0.1746610000, 0.2195870000, 0.3000040000, 0.4463920000, 0.7247940000", \
                        "0.1351730000, 0.1493270000, 0.1746670000, 0.2195910000, 0.3000080000, 0.4463950000, 0.7247970000", \
                        "0.1351770000, 0.1493310000, 0.1746820000, 0.2196100000, 0.3000220000, 0.4464030000, 0.7248050000", \
                        "0.1351850000, 0.1493370000, 0.1746750000, 0.2196100000, 0.3000320000, 0.4464360000, 0.7248570000", \
                        "0.1351750000, 0.1493320000, 0.1746850000, 0.2196100000, 0.3000380000, 0.4464340000, 0.7248510000", \
                        "0.1351840000, 0.1493370000, 0.1746840000, 0.2196100000, 0.3000410000, 0.4464440000, 0.7248660000", \
                        "0.1351800000, 0.1493380000, 0.1746800000, 0.2196150000, 0.3000380000, 0.4464440000, 0.7248360000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010648261, 0.0022677095, 0.0048294326, 0.0102850123, 0.0219035001, 0.0466468393");
                    values("0.1232140000, 0.1449700000, 0.1864530000, 0.2659660000, 0.4255940000, 0.7650730000, 1.4999800000", \
                        "0.1232310000, 0.1449780000, 0.1864580000, 0.2659710000, 0.4255990000, 0.7650820000, 1.4999800000", \
                        "0.1232570000, 0.1450000000, 0.1864800000, 0.2659900000, 0.4256150000, 0.7650910000, 1.4999800000", \
                        "0.1232590000, 0.1449970000, 0.1864830000, 0.2660010000, 0.4256180000, 0.7651070000, 1.5000000000", \
                        "0.1232610000, 0.1450000000, 0.1864810000, 0.2660010000, 0.4256220000, 0.7651100000, 1.5000000000", \
                        "0.1232620000, 0.1450030000, 0.1864850000, 0.2659910000, 0.4256180000, 0.7650930000, 1.5000000000", \
                        "0.1232480000, 0.1449980000, 0.1864870000, 0.2660020000, 0.4256240000, 0.7651120000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
