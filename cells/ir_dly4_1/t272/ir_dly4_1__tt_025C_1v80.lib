library ("ir_t272_ir_dly4_1__tt_025C_1v80") {
    /* ir_dly4_1, template t272, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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

    cell ("ir_dly4_1") {
        leakage_power () {
            value : 0.0208713600;
            when : "!A";
        }
        leakage_power () {
            value : 0.0208713600;
            when : "A";
        }
        area : 16.2656000000;
        cell_leakage_power : 0.0208713600;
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
            capacitance : 0.0013833306;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013485278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014181333;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011790877, 0.0027804958, 0.0065568971, 0.0154623140, 0.0364628500, 0.0859857991");
                    values("0.0431244000, 0.0419184379, 0.0392102168, 0.0330407867, 0.0186683713, -0.0152358570, -0.0953796946", \
                        "0.0429872400, 0.0417791179, 0.0390698168, 0.0328994867, 0.0185241913, -0.0153811170, -0.0955263946", \
                        "0.0428020200, 0.0415935379, 0.0388824368, 0.0327103067, 0.0183333913, -0.0155751570, -0.0957256546", \
                        "0.0426321000, 0.0414232579, 0.0387125168, 0.0325402067, 0.0181618513, -0.0157443570, -0.0959074546", \
                        "0.0425453400, 0.0413377579, 0.0386282768, 0.0324577667, 0.0180804913, -0.0158224770, -0.0959924146", \
                        "0.0427809600, 0.0415730179, 0.0388642568, 0.0326944667, 0.0183211513, -0.0155836170, -0.0957569746", \
                        "0.0439216200, 0.0427134979, 0.0400050968, 0.0338344067, 0.0194600113, -0.0144409770, -0.0946206346");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011790877, 0.0027804958, 0.0065568971, 0.0154623140, 0.0364628500, 0.0859857991");
                    values("0.0404622000, 0.0415604179, 0.0441706568, 0.0503456267, 0.0648815713, 0.0990443430, 0.1793948054", \
                        "0.0404371800, 0.0415368379, 0.0441405968, 0.0503128667, 0.0648412513, 0.0990045630, 0.1793570054", \
                        "0.0403506000, 0.0414439579, 0.0440432168, 0.0502036067, 0.0647276713, 0.0988881030, 0.1792274054", \
                        "0.0400946400, 0.0411798979, 0.0437732168, 0.0499175867, 0.0644310313, 0.0985781430, 0.1789502054", \
                        "0.0396657000, 0.0407536579, 0.0433336568, 0.0494688467, 0.0639653713, 0.0981353430, 0.1785182054", \
                        "0.0394057800, 0.0404919379, 0.0430749968, 0.0492150467, 0.0637083313, 0.0978639030, 0.1782968054", \
                        "0.0400453200, 0.0411305779, 0.0437156168, 0.0498533267, 0.0643494913, 0.0985162230, 0.1788854054");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0859857991;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011790877, 0.0027804958, 0.0065568971, 0.0154623140, 0.0364628500, 0.0859857991");
                    values("1.3546100000, 1.3699600000, 1.3984900000, 1.4478500000, 1.5316600000, 1.6793100000, 1.9580900000", \
                        "1.3596200000, 1.3749700000, 1.4034500000, 1.4527400000, 1.5364800000, 1.6841100000, 1.9628900000", \
                        "1.3719700000, 1.3872700000, 1.4156700000, 1.4648200000, 1.5484500000, 1.6960200000, 1.9748100000", \
                        "1.4015600000, 1.4168100000, 1.4451100000, 1.4941100000, 1.5775900000, 1.7251300000, 2.0038900000", \
                        "1.4699300000, 1.4851500000, 1.5133900000, 1.5623100000, 1.6457100000, 1.7932300000, 2.0720400000", \
                        "1.6066300000, 1.6218400000, 1.6500800000, 1.6989900000, 1.7823900000, 1.9299100000, 2.2087200000", \
                        "1.8267200000, 1.8419400000, 1.8701700000, 1.9190900000, 2.0024900000, 2.1500100000, 2.4288200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011790877, 0.0027804958, 0.0065568971, 0.0154623140, 0.0364628500, 0.0859857991");
                    values("1.5371700000, 1.5543300000, 1.5874800000, 1.6497500000, 1.7711900000, 2.0299200000, 2.6159400000", \
                        "1.5421100000, 1.5592900000, 1.5924400000, 1.6547200000, 1.7761600000, 2.0348800000, 2.6209100000", \
                        "1.5519300000, 1.5691100000, 1.6022600000, 1.6645300000, 1.7859600000, 2.0446500000, 2.6306800000", \
                        "1.5699300000, 1.5871200000, 1.6202700000, 1.6825400000, 1.8039800000, 2.0627000000, 2.6486800000", \
                        "1.6030900000, 1.6202800000, 1.6534300000, 1.7157100000, 1.8371500000, 2.0958700000, 2.6819100000", \
                        "1.6520500000, 1.6692300000, 1.7023800000, 1.7646600000, 1.8861000000, 2.1448300000, 2.7308800000", \
                        "1.7160900000, 1.7332700000, 1.7664200000, 1.8287000000, 1.9501500000, 2.2088700000, 2.7949200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011790877, 0.0027804958, 0.0065568971, 0.0154623140, 0.0364628500, 0.0859857991");
                    values("0.0710809000, 0.0800656000, 0.0974614000, 0.1304160000, 0.1952130000, 0.3283890000, 0.6208320000", \
                        "0.0710888000, 0.0800715000, 0.0974663000, 0.1304240000, 0.1952170000, 0.3283930000, 0.6208340000", \
                        "0.0710850000, 0.0800715000, 0.0974698000, 0.1304260000, 0.1952310000, 0.3284040000, 0.6208420000", \
                        "0.0710846000, 0.0800716000, 0.0974707000, 0.1304270000, 0.1952240000, 0.3284130000, 0.6208570000", \
                        "0.0710876000, 0.0800675000, 0.0974683000, 0.1304280000, 0.1952220000, 0.3284080000, 0.6208670000", \
                        "0.0710861000, 0.0800722000, 0.0974673000, 0.1304280000, 0.1952310000, 0.3284100000, 0.6208700000", \
                        "0.0710996000, 0.0800830000, 0.0974794000, 0.1304390000, 0.1952350000, 0.3284190000, 0.6208710000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011790877, 0.0027804958, 0.0065568971, 0.0154623140, 0.0364628500, 0.0859857991");
                    values("0.0627240000, 0.0768224000, 0.1063410000, 0.1696210000, 0.3150900000, 0.6649330000, 1.4999800000", \
                        "0.0627446000, 0.0768314000, 0.1063490000, 0.1696290000, 0.3150940000, 0.6649370000, 1.4999800000", \
                        "0.0627449000, 0.0768303000, 0.1063490000, 0.1696340000, 0.3151020000, 0.6649400000, 1.4999800000", \
                        "0.0627388000, 0.0768315000, 0.1063520000, 0.1696330000, 0.3151020000, 0.6649430000, 1.4999900000", \
                        "0.0627457000, 0.0768272000, 0.1063530000, 0.1696330000, 0.3151020000, 0.6649470000, 1.4999800000", \
                        "0.0627385000, 0.0768386000, 0.1063550000, 0.1696360000, 0.3151040000, 0.6649470000, 1.4999900000", \
                        "0.0627511000, 0.0768356000, 0.1063600000, 0.1696370000, 0.3151030000, 0.6649490000, 1.4999900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
