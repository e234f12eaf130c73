library ("ir_t272_ir_inv_1__ff_n40C_1v95") {
    /* ir_inv_1, template t272, corner ff_n40C_1v95: section ff of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, -40.0 C, VDD 1.95 V; */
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
            value : 1.467018e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.2205840000;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.1102993351;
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
            capacitance : 0.0031002872;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0030767436;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031238308;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243092, 0.0040573135, 0.0115577379, 0.0329235853, 0.0937867318, 0.2671626127");
                    values("-0.0033158580, -0.0048838949, -0.0096358112, -0.0236994722, -0.0642286704, -0.1799075549, -0.5095229926", \
                        "-0.0035457825, -0.0051484319, -0.0098786817, -0.0238445347, -0.0642883501, -0.1799298824, -0.5095310052", \
                        "-0.0034632390, -0.0051923849, -0.0100453482, -0.0240163258, -0.0643853002, -0.1799679074, -0.5095448248", \
                        "-0.0024778377, -0.0044388893, -0.0096731712, -0.0239572018, -0.0644178516, -0.1799819123, -0.5095500411", \
                        "0.0006779468, -0.0015839567, -0.0074902281, -0.0227391109, -0.0638781696, -0.1797529257, -0.5094418317", \
                        "0.0088663575, 0.0062641771, -0.0005007612, -0.0175496383, -0.0609219891, -0.1782489671, -0.5087205871", \
                        "0.0285875850, 0.0256655071, 0.0179577828, -0.0014585893, -0.0494721351, -0.1717280634, -0.5052806604");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243092, 0.0040573135, 0.0115577379, 0.0329235853, 0.0937867318, 0.2671626127");
                    values("0.0092735370, 0.0112055941, 0.0165576828, 0.0312637757, 0.0722009034, 0.1880637261, 0.5177531826", \
                        "0.0092396850, 0.0110653696, 0.0162606978, 0.0309075107, 0.0719663184, 0.1879564761, 0.5177083326", \
                        "0.0095514315, 0.0112857781, 0.0162922878, 0.0306854057, 0.0716636784, 0.1877634261, 0.5176186326", \
                        "0.0106253355, 0.0122438521, 0.0170301678, 0.0310518107, 0.0716153184, 0.1875489261, 0.5174723826", \
                        "0.0136668480, 0.0150464116, 0.0194510928, 0.0329134757, 0.0726807984, 0.1878706761, 0.5174099826", \
                        "0.0216492900, 0.0225925021, 0.0261754728, 0.0385661357, 0.0769594884, 0.1903881261, 0.5184512826", \
                        "0.0412218300, 0.0416837821, 0.0439524528, 0.0540146207, 0.0897117084, 0.1998144261, 0.5239366326");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2671626127;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243092, 0.0040573135, 0.0115577379, 0.0329235853, 0.0937867318, 0.2671626127");
                    values("0.0078083200, 0.0095532100, 0.0141299000, 0.0267685000, 0.0623867000, 0.1636410000, 0.4519910000", \
                        "0.0091670800, 0.0119634000, 0.0178651000, 0.0305880000, 0.0662218000, 0.1674920000, 0.4558480000", \
                        "0.0094166600, 0.0135401000, 0.0224324000, 0.0394141000, 0.0752055000, 0.1764150000, 0.4647550000", \
                        "0.0063592200, 0.0123083000, 0.0252266000, 0.0505460000, 0.0963249000, 0.1972240000, 0.4853690000", \
                        "-0.0059819100, 0.0026306600, 0.0213470000, 0.0581398000, 0.1262050000, 0.2463390000, 0.5333200000", \
                        "-0.0416805000, -0.0294755000, -0.0025199500, 0.0508491000, 0.1499640000, 0.3283960000, 0.6460870000", \
                        "-0.1328060000, -0.1164040000, -0.0786387000, -0.0018460600, 0.1420440000, 0.4026190000, 0.8656310000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243092, 0.0040573135, 0.0115577379, 0.0329235853, 0.0937867318, 0.2671626127");
                    values("0.0128756000, 0.0165709000, 0.0268768000, 0.0552933000, 0.1345830000, 0.3591210000, 0.9980900000", \
                        "0.0177761000, 0.0214757000, 0.0314236000, 0.0596871000, 0.1391600000, 0.3639070000, 1.0029800000", \
                        "0.0251350000, 0.0308385000, 0.0430866000, 0.0708712000, 0.1501380000, 0.3750420000, 1.0142900000", \
                        "0.0370621000, 0.0451816000, 0.0631368000, 0.0980669000, 0.1766070000, 0.4011460000, 1.0404600000", \
                        "0.0595743000, 0.0702045000, 0.0948675000, 0.1458750000, 0.2398690000, 0.4627920000, 1.1013100000", \
                        "0.1053890000, 0.1192420000, 0.1515090000, 0.2212660000, 0.3587690000, 0.6084430000, 1.2438300000", \
                        "0.2035790000, 0.2209090000, 0.2629050000, 0.3545250000, 0.5443710000, 0.9062030000, 1.5785800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243092, 0.0040573135, 0.0115577379, 0.0329235853, 0.0937867318, 0.2671626127");
                    values("0.0043800400, 0.0059849700, 0.0113380000, 0.0275890000, 0.0738860000, 0.2057720000, 0.5814660000", \
                        "0.0071929500, 0.0090905900, 0.0133235000, 0.0277577000, 0.0738906000, 0.2057740000, 0.5814670000", \
                        "0.0117520000, 0.0145790000, 0.0206259000, 0.0328494000, 0.0741795000, 0.2057770000, 0.5814690000", \
                        "0.0200035000, 0.0240215000, 0.0328080000, 0.0501229000, 0.0847590000, 0.2058950000, 0.5814790000", \
                        "0.0360945000, 0.0417422000, 0.0541222000, 0.0789934000, 0.1256120000, 0.2251370000, 0.5815540000", \
                        "0.0692411000, 0.0768319000, 0.0942442000, 0.1293050000, 0.1964410000, 0.3186370000, 0.6115860000", \
                        "0.1426620000, 0.1510980000, 0.1738820000, 0.2233850000, 0.3179900000, 0.4953900000, 0.8120080000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243092, 0.0040573135, 0.0115577379, 0.0329235853, 0.0937867318, 0.2671626127");
                    values("0.0090218400, 0.0140392000, 0.0283285000, 0.0690327000, 0.1849830000, 0.5152830000, 1.4561800000", \
                        "0.0112986000, 0.0152310000, 0.0283289000, 0.0690355000, 0.1849850000, 0.5152840000, 1.4561800000", \
                        "0.0173863000, 0.0220573000, 0.0326332000, 0.0693013000, 0.1849900000, 0.5152850000, 1.4561800000", \
                        "0.0260815000, 0.0329057000, 0.0475102000, 0.0788594000, 0.1852060000, 0.5153160000, 1.4561900000", \
                        "0.0411115000, 0.0499523000, 0.0711113000, 0.1129480000, 0.2036400000, 0.5152970000, 1.4562400000", \
                        "0.0733578000, 0.0832381000, 0.1091030000, 0.1690620000, 0.2817350000, 0.5462430000, 1.4562700000", \
                        "0.1471930000, 0.1569960000, 0.1854190000, 0.2586220000, 0.4216340000, 0.7172790000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
