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
            value : 0.0001093862;
            when : "!A";
        }
        leakage_power () {
            value : 0.1325131200;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0663112531;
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
            capacitance : 0.0029471972;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028768278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030175667;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013598773, 0.0036985326, 0.0100591011, 0.0273582868, 0.0744078269, 0.2023710309");
                    values("-0.0026045514, -0.0038582542, -0.0074759262, -0.0176589612, -0.0456265550, -0.1218236151, -0.3291144117", \
                        "-0.0028655280, -0.0041129092, -0.0076714440, -0.0177665418, -0.0456707612, -0.1218405855, -0.3291207009", \
                        "-0.0030697020, -0.0043534432, -0.0079175328, -0.0179431848, -0.0457570604, -0.1218746505, -0.3291338967", \
                        "-0.0030322800, -0.0044005492, -0.0080850408, -0.0181488798, -0.0459001748, -0.1219425573, -0.3291600273", \
                        "-0.0024081408, -0.0039089332, -0.0078222948, -0.0181439298, -0.0460039376, -0.1220186199, -0.3291935217", \
                        "-0.0003260610, -0.0020229742, -0.0063330342, -0.0172324188, -0.0456262904, -0.1219090827, -0.3291581265", \
                        "0.0052179120, 0.0032736248, -0.0016050948, -0.0135778158, -0.0433445240, -0.1207436691, -0.3286211055");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013598773, 0.0036985326, 0.0100591011, 0.0273582868, 0.0744078269, 0.2023710309");
                    values("0.0083914020, 0.0099561608, 0.0140151972, 0.0245755962, 0.0527506954, 0.1290383205, 0.3363643299", \
                        "0.0082049580, 0.0097077608, 0.0137230572, 0.0243451962, 0.0526263154, 0.1289825205, 0.3363409299", \
                        "0.0081723780, 0.0096102188, 0.0135169572, 0.0240703362, 0.0524176954, 0.1288709205, 0.3362887299", \
                        "0.0083786400, 0.0097582868, 0.0135473772, 0.0239288562, 0.0521826154, 0.1286909205, 0.3361843299", \
                        "0.0091139580, 0.0104203628, 0.0140695572, 0.0242154162, 0.0521784754, 0.1285397205, 0.3360331299", \
                        "0.0111935880, 0.0123603488, 0.0157745172, 0.0255643362, 0.0530163754, 0.1288331205, 0.3360547299", \
                        "0.0166383360, 0.0175460588, 0.0204802572, 0.0296024562, 0.0561771754, 0.1308473205, 0.3369709299");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2023710309;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013598773, 0.0036985326, 0.0100591011, 0.0273582868, 0.0744078269, 0.2023710309");
                    values("0.0111566000, 0.0134377000, 0.0193421000, 0.0348809000, 0.0767131000, 0.1902610000, 0.4989920000", \
                        "0.0152171000, 0.0180534000, 0.0240979000, 0.0397223000, 0.0816138000, 0.1951950000, 0.5039380000", \
                        "0.0203569000, 0.0248284000, 0.0339885000, 0.0510668000, 0.0929893000, 0.2065880000, 0.5153480000", \
                        "0.0259675000, 0.0329186000, 0.0472571000, 0.0735099000, 0.1195010000, 0.2329890000, 0.5416890000", \
                        "0.0299421000, 0.0406126000, 0.0627214000, 0.1035770000, 0.1732490000, 0.2943740000, 0.6026470000", \
                        "0.0260206000, 0.0422440000, 0.0760094000, 0.1388270000, 0.2469620000, 0.4251650000, 0.7442590000", \
                        "-0.0014990400, 0.0225973000, 0.0734304000, 0.1690840000, 0.3353120000, 0.6115640000, 1.0604500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013598773, 0.0036985326, 0.0100591011, 0.0273582868, 0.0744078269, 0.2023710309");
                    values("0.0172765000, 0.0219563000, 0.0341490000, 0.0659740000, 0.1509680000, 0.3811220000, 1.0066200000", \
                        "0.0225058000, 0.0269767000, 0.0390006000, 0.0709498000, 0.1562080000, 0.3865460000, 1.0121300000", \
                        "0.0330158000, 0.0390300000, 0.0514378000, 0.0831169000, 0.1685130000, 0.3990930000, 1.0248400000", \
                        "0.0479466000, 0.0575751000, 0.0770723000, 0.1125430000, 0.1975670000, 0.4282480000, 1.0541700000", \
                        "0.0694318000, 0.0842362000, 0.1150910000, 0.1710330000, 0.2661070000, 0.4962200000, 1.1220600000", \
                        "0.1038580000, 0.1248440000, 0.1704700000, 0.2579150000, 0.4060090000, 0.6548670000, 1.2796800000", \
                        "0.1650960000, 0.1938730000, 0.2574760000, 0.3852360000, 0.6164190000, 0.9935940000, 1.6458200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013598773, 0.0036985326, 0.0100591011, 0.0273582868, 0.0744078269, 0.2023710309");
                    values("0.0056402700, 0.0083501200, 0.0157223000, 0.0357623000, 0.0902680000, 0.2385170000, 0.6417190000", \
                        "0.0079694200, 0.0098593200, 0.0161186000, 0.0357676000, 0.0902718000, 0.2385180000, 0.6417190000", \
                        "0.0131477000, 0.0159869000, 0.0219943000, 0.0376681000, 0.0902899000, 0.2385340000, 0.6417250000", \
                        "0.0223697000, 0.0267153000, 0.0356270000, 0.0524093000, 0.0947935000, 0.2385640000, 0.6417400000", \
                        "0.0389853000, 0.0455792000, 0.0591452000, 0.0842820000, 0.1285090000, 0.2465490000, 0.6418170000", \
                        "0.0702640000, 0.0802490000, 0.1007280000, 0.1387450000, 0.2050480000, 0.3186810000, 0.6530240000", \
                        "0.1311950000, 0.1461920000, 0.1774280000, 0.2349740000, 0.3350860000, 0.5046280000, 0.8002940000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013598773, 0.0036985326, 0.0100591011, 0.0273582868, 0.0744078269, 0.2023710309");
                    values("0.0132185000, 0.0194187000, 0.0362798000, 0.0821406000, 0.2068680000, 0.5461000000, 1.4687300000", \
                        "0.0138527000, 0.0194442000, 0.0362813000, 0.0821409000, 0.2068690000, 0.5461010000, 1.4687300000", \
                        "0.0209720000, 0.0248890000, 0.0382587000, 0.0821423000, 0.2068770000, 0.5461050000, 1.4687300000", \
                        "0.0332763000, 0.0399362000, 0.0536123000, 0.0881669000, 0.2068750000, 0.5461220000, 1.4687400000", \
                        "0.0529770000, 0.0638622000, 0.0854304000, 0.1238420000, 0.2194770000, 0.5461100000, 1.4687700000", \
                        "0.0845030000, 0.1007550000, 0.1354340000, 0.1973700000, 0.2987290000, 0.5677890000, 1.4687400000", \
                        "0.1436820000, 0.1650730000, 0.2140150000, 0.3118790000, 0.4753290000, 0.7364440000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
