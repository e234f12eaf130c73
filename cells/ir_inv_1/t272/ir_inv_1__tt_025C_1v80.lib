library ("ir_t272_ir_inv_1__tt_025C_1v80") {
    /* ir_inv_1, template t272, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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
            value : 0.0001093860;
            when : "!A";
        }
        leakage_power () {
            value : 0.1325131200;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0663112530;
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
            capacitance : 0.0029703028;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029032278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030373778;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599897, 0.0036991438, 0.0100615947, 0.0273673297, 0.0744385713, 0.2024713758");
                    values("-0.0027288720, -0.0039682795, -0.0075728744, -0.0177517660, -0.0457273723, -0.1219587681, -0.3293620384", \
                        "-0.0029980440, -0.0042343213, -0.0077737166, -0.0178620970, -0.0457726081, -0.1219760787, -0.3293684500", \
                        "-0.0031991940, -0.0044784013, -0.0080330930, -0.0180441940, -0.0458624767, -0.1220115261, -0.3293821588", \
                        "-0.0031534560, -0.0045217993, -0.0082035890, -0.0182605054, -0.0460110577, -0.1220815587, -0.3294092038", \
                        "-0.0025131276, -0.0040202653, -0.0079386830, -0.0182609914, -0.0461220475, -0.1221622239, -0.3294446494", \
                        "-0.0004076658, -0.0021150189, -0.0064387430, -0.0173490502, -0.0457514113, -0.1220598651, -0.3294132106", \
                        "0.0051652260, 0.0032074367, -0.0016910630, -0.0136849954, -0.0434710903, -0.1209023427, -0.3288830548");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599897, 0.0036991438, 0.0100615947, 0.0273673297, 0.0744385713, 0.2024713758");
                    values("0.0081853740, 0.0097635767, 0.0138430270, 0.0244217966, 0.0526143659, 0.1289399145, 0.3363799712", \
                        "0.0080052480, 0.0095146547, 0.0135429670, 0.0241825766, 0.0524856659, 0.1288823145, 0.3363547712", \
                        "0.0079797960, 0.0094195247, 0.0133316470, 0.0238985366, 0.0522682259, 0.1287671145, 0.3363025712", \
                        "0.0081928980, 0.0095722367, 0.0133624270, 0.0237512966, 0.0520234259, 0.1285817145, 0.3361945712", \
                        "0.0089372700, 0.0102405587, 0.0138874870, 0.0240362366, 0.0520140659, 0.1284215145, 0.3360361712", \
                        "0.0110354940, 0.0121929107, 0.0155989270, 0.0253867766, 0.0528489059, 0.1287041145, 0.3360505712", \
                        "0.0165125340, 0.0174042167, 0.0203190670, 0.0294308366, 0.0560102459, 0.1307147145, 0.3369577712");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2024713758;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599897, 0.0036991438, 0.0100615947, 0.0273673297, 0.0744385713, 0.2024713758");
                    values("0.0109754000, 0.0132775000, 0.0192067000, 0.0347628000, 0.0766157000, 0.1902180000, 0.4991170000", \
                        "0.0149435000, 0.0178543000, 0.0239527000, 0.0395990000, 0.0815145000, 0.1951510000, 0.5040630000", \
                        "0.0198740000, 0.0244599000, 0.0337606000, 0.0509355000, 0.0928854000, 0.2065420000, 0.5154720000", \
                        "0.0251690000, 0.0322904000, 0.0468431000, 0.0732889000, 0.1193910000, 0.2329400000, 0.5418120000", \
                        "0.0286683000, 0.0395961000, 0.0620229000, 0.1031730000, 0.1730650000, 0.2943190000, 0.6027660000", \
                        "0.0240422000, 0.0406455000, 0.0748878000, 0.1381430000, 0.2466170000, 0.4250690000, 0.7443730000", \
                        "-0.0044587600, 0.0201632000, 0.0716858000, 0.1679830000, 0.3347170000, 0.6113560000, 1.0605600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599897, 0.0036991438, 0.0100615947, 0.0273673297, 0.0744385713, 0.2024713758");
                    values("0.0168581000, 0.0215751000, 0.0338255000, 0.0657048000, 0.1507520000, 0.3810210000, 1.0068600000", \
                        "0.0221169000, 0.0266004000, 0.0386570000, 0.0706582000, 0.1559810000, 0.3864400000, 1.0123700000", \
                        "0.0323848000, 0.0385520000, 0.0510917000, 0.0828035000, 0.1682670000, 0.3989770000, 1.0250700000", \
                        "0.0468555000, 0.0567325000, 0.0765292000, 0.1122190000, 0.1972990000, 0.4281140000, 1.0544000000", \
                        "0.0677007000, 0.0828387000, 0.1141420000, 0.1705000000, 0.2658230000, 0.4960640000, 1.1222700000", \
                        "0.1013610000, 0.1227600000, 0.1689440000, 0.2569830000, 0.4055540000, 0.6546920000, 1.2798700000", \
                        "0.1616360000, 0.1909340000, 0.2552450000, 0.3837460000, 0.6156120000, 0.9933170000, 1.6459900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599897, 0.0036991438, 0.0100615947, 0.0273673297, 0.0744385713, 0.2024713758");
                    values("0.0053343600, 0.0080434900, 0.0154141000, 0.0354620000, 0.0899896000, 0.2383070000, 0.6417280000", \
                        "0.0077062700, 0.0096063500, 0.0158271000, 0.0354636000, 0.0899957000, 0.2383080000, 0.6417280000", \
                        "0.0127663000, 0.0156700000, 0.0217512000, 0.0373924000, 0.0900097000, 0.2383240000, 0.6417330000", \
                        "0.0217893000, 0.0262460000, 0.0352814000, 0.0521632000, 0.0945306000, 0.2383500000, 0.6417480000", \
                        "0.0381151000, 0.0448785000, 0.0586357000, 0.0839412000, 0.1282910000, 0.2463460000, 0.6418230000", \
                        "0.0689588000, 0.0792033000, 0.0999795000, 0.1382530000, 0.2047400000, 0.3185080000, 0.6530130000", \
                        "0.1292850000, 0.1446210000, 0.1763030000, 0.2342520000, 0.3346590000, 0.5043920000, 0.8002740000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599897, 0.0036991438, 0.0100615947, 0.0273673297, 0.0744385713, 0.2024713758");
                    values("0.0125156000, 0.0187152000, 0.0355817000, 0.0814545000, 0.2062310000, 0.5456180000, 1.4687400000", \
                        "0.0132216000, 0.0187605000, 0.0355815000, 0.0814573000, 0.2062330000, 0.5456190000, 1.4687500000", \
                        "0.0203915000, 0.0243792000, 0.0376267000, 0.0814578000, 0.2062380000, 0.5456240000, 1.4687500000", \
                        "0.0324103000, 0.0392477000, 0.0531488000, 0.0875607000, 0.2062370000, 0.5456380000, 1.4687600000", \
                        "0.0515839000, 0.0627575000, 0.0846784000, 0.1233550000, 0.2189050000, 0.5456320000, 1.4687900000", \
                        "0.0824985000, 0.0990622000, 0.1342150000, 0.1966400000, 0.2983040000, 0.5673370000, 1.4687600000", \
                        "0.1411090000, 0.1628020000, 0.2122150000, 0.3106960000, 0.4746950000, 0.7361030000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
