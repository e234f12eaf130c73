library ("ir_t238_ir_dly4_1__ss_100C_1v60") {
    /* ir_dly4_1, template t238, corner ss_100C_1v60: section ss of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 100.0 C, VDD 1.6 V; */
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
        area : 14.2324000000;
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
            capacitance : 0.0014330469;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014091062;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014569875;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010649777, 0.0022683550, 0.0048314949, 0.0102908687, 0.0219190913, 0.0466866867");
                    values("0.0313521600, 0.0306198685, 0.0290795456, 0.0258276865, 0.0189131281, 0.0041406832, -0.0273757589", \
                        "0.0312921600, 0.0305587485, 0.0290192256, 0.0257664065, 0.0188505681, 0.0040765232, -0.0274442389", \
                        "0.0311857600, 0.0304507485, 0.0289105856, 0.0256587265, 0.0187393681, 0.0039661232, -0.0275727189", \
                        "0.0310374400, 0.0303016285, 0.0287590656, 0.0255072065, 0.0185880081, 0.0038189232, -0.0277440789", \
                        "0.0308723200, 0.0301381085, 0.0285953856, 0.0253427265, 0.0184264081, 0.0036499632, -0.0279343189", \
                        "0.0307211200, 0.0299872285, 0.0284469056, 0.0251937665, 0.0182744081, 0.0034997232, -0.0280906389", \
                        "0.0306937600, 0.0299593885, 0.0284160256, 0.0251657665, 0.0182484881, 0.0034730032, -0.0281266389");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010649777, 0.0022683550, 0.0048314949, 0.0102908687, 0.0219190913, 0.0466866867");
                    values("0.0292112000, 0.0299445085, 0.0315070656, 0.0348326465, 0.0418977681, 0.0568834032, 0.0886146411", \
                        "0.0291987200, 0.0299310685, 0.0314933056, 0.0348187265, 0.0418816081, 0.0568670832, 0.0886037611", \
                        "0.0291662400, 0.0298957085, 0.0314560256, 0.0347854465, 0.0418414481, 0.0568206832, 0.0885631211", \
                        "0.0290744000, 0.0298062685, 0.0313613056, 0.0346838465, 0.0417356881, 0.0567149232, 0.0884861611", \
                        "0.0288153600, 0.0295451485, 0.0310976256, 0.0344163265, 0.0414662481, 0.0564349232, 0.0882253611", \
                        "0.0284220800, 0.0291497885, 0.0307057856, 0.0340217665, 0.0410636881, 0.0560394032, 0.0878378411", \
                        "0.0280844800, 0.0288134685, 0.0303673856, 0.0336824065, 0.0407304081, 0.0556984432, 0.0875080811");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0466866867;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010649777, 0.0022683550, 0.0048314949, 0.0102908687, 0.0219190913, 0.0466866867");
                    values("2.5144500000, 2.5411700000, 2.5863300000, 2.6585400000, 2.7715800000, 2.9506600000, 3.2456000000", \
                        "2.5199500000, 2.5466600000, 2.5918300000, 2.6639900000, 2.7769700000, 2.9560200000, 3.2509600000", \
                        "2.5330400000, 2.5597300000, 2.6048500000, 2.6769300000, 2.7898000000, 2.9687600000, 3.2636700000", \
                        "2.5642500000, 2.5909100000, 2.6359700000, 2.7079400000, 2.8206500000, 2.9994300000, 3.2942400000", \
                        "2.6376600000, 2.6642900000, 2.7092900000, 2.7811700000, 2.8937300000, 3.0723800000, 3.3671700000", \
                        "2.8040600000, 2.8306800000, 2.8756600000, 2.9475100000, 3.0600200000, 3.2386300000, 3.5334200000", \
                        "3.1143300000, 3.1409500000, 3.1859300000, 3.2577800000, 3.3702900000, 3.5489000000, 3.8436900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010649777, 0.0022683550, 0.0048314949, 0.0102908687, 0.0219190913, 0.0466866867");
                    values("2.6708200000, 2.6993400000, 2.7499500000, 2.8365200000, 2.9861100000, 3.2605800000, 3.8029600000", \
                        "2.6776200000, 2.7062400000, 2.7568600000, 2.8434200000, 2.9930200000, 3.2674900000, 3.8098700000", \
                        "2.6924900000, 2.7211100000, 2.7717300000, 2.8582700000, 3.0078600000, 3.2823400000, 3.8247200000", \
                        "2.7227700000, 2.7513800000, 2.8020000000, 2.8885600000, 3.0381400000, 3.3125700000, 3.8548500000", \
                        "2.7825400000, 2.8111600000, 2.8617800000, 2.9483400000, 3.0979300000, 3.3724100000, 3.9147800000", \
                        "2.8990400000, 2.9276600000, 2.9782800000, 3.0648500000, 3.2144400000, 3.4889200000, 4.0313100000", \
                        "3.0997800000, 3.1284000000, 3.1790200000, 3.2655900000, 3.4151800000, 3.6896600000, 4.2320600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010649777, 0.0022683550, 0.0048314949, 0.0102908687, 0.0219190913, 0.0466866867");
                    values("0.1340040000, 0.1481440000, 0.1734280000, 0.2182760000, 0.2986220000, 0.4449820000, 0.7235670000", \
                        "0.1340180000, 0.1481480000, 0.1734340000, 0.2182820000, 0.2986250000, 0.4449840000, 0.7235690000", \
                        "0.1340280000, 0.1481590000, 0.1734470000, 0.2183010000, 0.2986440000, 0.4449980000, 0.7235770000", \
                        "0.1340290000, 0.1481610000, 0.1734470000, 0.2183000000, 0.2986510000, 0.4450270000, 0.7236000000", \
                        "0.1340220000, 0.1481560000, 0.1734500000, 0.2183070000, 0.2986530000, 0.4450260000, 0.7236070000", \
                        "0.1340290000, 0.1481600000, 0.1734480000, 0.2183070000, 0.2986510000, 0.4450270000, 0.7236260000", \
                        "0.1340230000, 0.1481580000, 0.1734520000, 0.2183080000, 0.2986570000, 0.4450320000, 0.7236420000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010649777, 0.0022683550, 0.0048314949, 0.0102908687, 0.0219190913, 0.0466866867");
                    values("0.1216260000, 0.1434220000, 0.1849430000, 0.2644990000, 0.4242710000, 0.7641730000, 1.4999800000", \
                        "0.1216390000, 0.1434300000, 0.1849500000, 0.2645030000, 0.4242750000, 0.7641830000, 1.4999800000", \
                        "0.1216480000, 0.1434380000, 0.1849690000, 0.2645220000, 0.4242920000, 0.7641910000, 1.4999900000", \
                        "0.1216460000, 0.1434370000, 0.1849720000, 0.2645240000, 0.4243020000, 0.7642030000, 1.4999900000", \
                        "0.1216590000, 0.1434490000, 0.1849660000, 0.2645320000, 0.4242890000, 0.7641960000, 1.5000100000", \
                        "0.1216520000, 0.1434440000, 0.1849700000, 0.2645170000, 0.4242950000, 0.7642080000, 1.5000000000", \
                        "0.1216740000, 0.1434550000, 0.1849770000, 0.2645310000, 0.4243020000, 0.7642100000, 1.5000100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
