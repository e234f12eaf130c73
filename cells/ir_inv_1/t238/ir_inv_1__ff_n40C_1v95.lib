library ("ir_t238_ir_inv_1__ff_n40C_1v95") {
    /* ir_inv_1, template t238, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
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

    cell ("ir_inv_1") {
        leakage_power () {
            value : 1.467061e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.2205840000;
            when : "A";
        }
        area : 3.2844000000;
        cell_leakage_power : 0.1102993353;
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
            capacitance : 0.0029989000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029750564;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030227436;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242542, 0.0040570002, 0.0115563995, 0.0329185019, 0.0937686314, 0.2671007403");
                    values("-0.0031672485, -0.0047363314, -0.0095056791, -0.0235756863, -0.0641006152, -0.1797561140, -0.5092887946", \
                        "-0.0033812220, -0.0049893829, -0.0097327527, -0.0237108096, -0.0641587252, -0.1797778448, -0.5092965946", \
                        "-0.0033051330, -0.0050351494, -0.0098955387, -0.0238769964, -0.0642511825, -0.1798137580, -0.5093096303", \
                        "-0.0023319601, -0.0042876676, -0.0095197523, -0.0238086626, -0.0642751948, -0.1798241632, -0.5093134114", \
                        "0.0008056854, -0.0014477012, -0.0073429673, -0.0225850668, -0.0637255619, -0.1795879285, -0.5092019864", \
                        "0.0089738610, 0.0063818276, -0.0003679167, -0.0174010386, -0.0607626734, -0.1780744808, -0.5084746637", \
                        "0.0286768950, 0.0257635016, 0.0180722583, -0.0013230546, -0.0493146602, -0.1715446504, -0.5050252385");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242542, 0.0040570002, 0.0115563995, 0.0329185019, 0.0937686314, 0.2671007403");
                    values("0.0093242565, 0.0112478966, 0.0165855783, 0.0312706104, 0.0721846333, 0.1880181896, 0.5176212175", \
                        "0.0092855880, 0.0111082961, 0.0162952233, 0.0309242904, 0.0719586283, 0.1879089896, 0.5175783175", \
                        "0.0095925960, 0.0113268716, 0.0163303233, 0.0307142754, 0.0716684683, 0.1877295896, 0.5174905675", \
                        "0.0106595775, 0.0122804801, 0.0170674233, 0.0310851654, 0.0716325883, 0.1875326396, 0.5173521175", \
                        "0.0136848465, 0.0150733871, 0.0194850333, 0.0329480004, 0.0727054783, 0.1878602396, 0.5172994675", \
                        "0.0216393450, 0.0225974816, 0.0261984933, 0.0385977354, 0.0769863133, 0.1903854896, 0.5183544175", \
                        "0.0411849750, 0.0416599016, 0.0439520733, 0.0540364704, 0.0897373633, 0.1998176396, 0.5238495175");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2671007403;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242542, 0.0040570002, 0.0115563995, 0.0329185019, 0.0937686314, 0.2671007403");
                    values("0.0078566300, 0.0095819300, 0.0141457000, 0.0267733000, 0.0623813000, 0.1636120000, 0.4518890000", \
                        "0.0092874600, 0.0120423000, 0.0178928000, 0.0305970000, 0.0662183000, 0.1674640000, 0.4557460000", \
                        "0.0096326900, 0.0137010000, 0.0225204000, 0.0394364000, 0.0752056000, 0.1763890000, 0.4646540000", \
                        "0.0067037900, 0.0125768000, 0.0253992000, 0.0506245000, 0.0963332000, 0.1972010000, 0.4852690000", \
                        "-0.0054563200, 0.0030498000, 0.0216320000, 0.0582998000, 0.1262600000, 0.2463200000, 0.5332230000", \
                        "-0.0409200000, -0.0288513000, -0.0020776300, 0.0511174000, 0.1500930000, 0.3284080000, 0.6459950000", \
                        "-0.1317900000, -0.1155280000, -0.0779853000, -0.0014270000, 0.1422680000, 0.4026820000, 0.8655370000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242542, 0.0040570002, 0.0115563995, 0.0329185019, 0.0937686314, 0.2671007403");
                    values("0.0130063000, 0.0166875000, 0.0269638000, 0.0553406000, 0.1345930000, 0.3590730000, 0.9978770000", \
                        "0.0179257000, 0.0215853000, 0.0315220000, 0.0597558000, 0.1391840000, 0.3638660000, 1.0027700000", \
                        "0.0254167000, 0.0310424000, 0.0431950000, 0.0709560000, 0.1501830000, 0.3750130000, 1.0140800000", \
                        "0.0375116000, 0.0455376000, 0.0633601000, 0.0981646000, 0.1766710000, 0.4011360000, 1.0402600000", \
                        "0.0602007000, 0.0707255000, 0.0952429000, 0.1460840000, 0.2399400000, 0.4628030000, 1.1011400000", \
                        "0.1062320000, 0.1199580000, 0.1520490000, 0.2216200000, 0.3589350000, 0.6084650000, 1.2436700000", \
                        "0.2046270000, 0.2218490000, 0.2636470000, 0.3550380000, 0.5446670000, 0.9062800000, 1.5784400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242542, 0.0040570002, 0.0115563995, 0.0329185019, 0.0937686314, 0.2671007403");
                    values("0.0044844800, 0.0061046100, 0.0114595000, 0.0277090000, 0.0739974000, 0.2058550000, 0.5814550000", \
                        "0.0073264600, 0.0092030500, 0.0134319000, 0.0278780000, 0.0740020000, 0.2058570000, 0.5814550000", \
                        "0.0119477000, 0.0147407000, 0.0207467000, 0.0329532000, 0.0742914000, 0.2058600000, 0.5814580000", \
                        "0.0202801000, 0.0242491000, 0.0329778000, 0.0502402000, 0.0848610000, 0.2059790000, 0.5814660000", \
                        "0.0364786000, 0.0420610000, 0.0543579000, 0.0791566000, 0.1257160000, 0.2252180000, 0.5815420000", \
                        "0.0697373000, 0.0772682000, 0.0945745000, 0.1295290000, 0.1965860000, 0.3187150000, 0.6115860000", \
                        "0.1431610000, 0.1516200000, 0.1743330000, 0.2237010000, 0.3181890000, 0.4954940000, 0.8120180000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242542, 0.0040570002, 0.0115563995, 0.0329185019, 0.0937686314, 0.2671007403");
                    values("0.0093290300, 0.0143450000, 0.0286320000, 0.0693311000, 0.1852610000, 0.5154910000, 1.4561500000", \
                        "0.0115351000, 0.0155048000, 0.0286329000, 0.0693326000, 0.1852640000, 0.5154910000, 1.4561500000", \
                        "0.0176792000, 0.0222947000, 0.0328829000, 0.0695979000, 0.1852710000, 0.5154930000, 1.4561500000", \
                        "0.0265182000, 0.0332576000, 0.0477568000, 0.0791056000, 0.1854850000, 0.5155240000, 1.4561600000", \
                        "0.0416643000, 0.0504476000, 0.0714842000, 0.1131810000, 0.2038750000, 0.5155080000, 1.4562100000", \
                        "0.0739698000, 0.0838198000, 0.1096080000, 0.1694180000, 0.2819380000, 0.5464290000, 1.4562400000", \
                        "0.1477690000, 0.1576090000, 0.1860050000, 0.2591080000, 0.4219420000, 0.7174040000, 1.4999400000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
