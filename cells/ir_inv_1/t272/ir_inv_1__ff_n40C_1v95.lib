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
            capacitance : 0.0030456718;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0030208718;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030704718;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242289, 0.0040568562, 0.0115557839, 0.0329161637, 0.0937603060, 0.2670722827");
                    values("-0.0031454865, -0.0047180508, -0.0094801117, -0.0235606416, -0.0640825022, -0.1797266159, -0.5092210083", \
                        "-0.0033643350, -0.0049736958, -0.0097177953, -0.0236959501, -0.0641406161, -0.1797483604, -0.5092288161", \
                        "-0.0032923020, -0.0050208078, -0.0098808348, -0.0238620687, -0.0642331962, -0.1797843359, -0.5092418772", \
                        "-0.0023283741, -0.0042810363, -0.0095078056, -0.0237944505, -0.0642575303, -0.1797948620, -0.5092457090", \
                        "0.0007987610, -0.0014497864, -0.0073380172, -0.0225731967, -0.0637086930, -0.1795589374, -0.5091343913", \
                        "0.0089552385, 0.0063689082, -0.0003721083, -0.0173951491, -0.0607472319, -0.1780460455, -0.5084072460", \
                        "0.0286482300, 0.0257395647, 0.0180573222, -0.0013259791, -0.0493042478, -0.1715174728, -0.5049582050");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242289, 0.0040568562, 0.0115557839, 0.0329161637, 0.0937603060, 0.2670722827");
                    values("0.0094355235, 0.0113583342, 0.0166915422, 0.0313733759, 0.0722871637, 0.1881081182, 0.5176733725", \
                        "0.0093929160, 0.0112157307, 0.0164025522, 0.0310303709, 0.0720609637, 0.1880047682, 0.5176304725", \
                        "0.0096965700, 0.0114312057, 0.0164355072, 0.0308191859, 0.0717684637, 0.1878195182, 0.5175446725", \
                        "0.0107590080, 0.0123820257, 0.0171704622, 0.0311883209, 0.0717341437, 0.1876167182, 0.5174042725", \
                        "0.0137746830, 0.0151684782, 0.0195847572, 0.0330495959, 0.0728056687, 0.1879501682, 0.5173516225", \
                        "0.0217134450, 0.0226798197, 0.0262911972, 0.0386966009, 0.0770851387, 0.1904754182, 0.5184065725", \
                        "0.0412434750, 0.0417258597, 0.0440313222, 0.0541289009, 0.0898336537, 0.1999056182, 0.5239016725");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2670722827;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242289, 0.0040568562, 0.0115557839, 0.0329161637, 0.0937603060, 0.2670722827");
                    values("0.0079261000, 0.0096389600, 0.0142006000, 0.0268266000, 0.0624316000, 0.1636530000, 0.4518960000", \
                        "0.0093924400, 0.0121275000, 0.0179538000, 0.0306500000, 0.0662685000, 0.1675040000, 0.4557530000", \
                        "0.0097844200, 0.0138260000, 0.0226112000, 0.0394949000, 0.0752557000, 0.1764290000, 0.4646610000", \
                        "0.0069220500, 0.0127561000, 0.0255302000, 0.0507108000, 0.0963851000, 0.1972410000, 0.4852760000", \
                        "-0.0051416000, 0.0033087400, 0.0218211000, 0.0584251000, 0.1263360000, 0.2463600000, 0.5332300000", \
                        "-0.0404784000, -0.0284820000, -0.0018051200, 0.0512982000, 0.1502040000, 0.3284640000, 0.6460020000", \
                        "-0.1312080000, -0.1150220000, -0.0775984000, -0.0011656100, 0.1424280000, 0.4027620000, 0.8655430000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242289, 0.0040568562, 0.0115557839, 0.0329161637, 0.0937603060, 0.2670722827");
                    values("0.0131328000, 0.0168130000, 0.0270859000, 0.0554586000, 0.1347040000, 0.3591620000, 0.9978920000", \
                        "0.0180718000, 0.0217037000, 0.0316412000, 0.0598734000, 0.1392950000, 0.3639540000, 1.0027900000", \
                        "0.0256284000, 0.0312152000, 0.0433209000, 0.0710721000, 0.1502920000, 0.3751010000, 1.0140900000", \
                        "0.0378055000, 0.0457862000, 0.0635428000, 0.0982849000, 0.1767800000, 0.4012230000, 1.0402700000", \
                        "0.0605813000, 0.0710539000, 0.0955004000, 0.1462590000, 0.2400470000, 0.4628900000, 1.1011500000", \
                        "0.1067250000, 0.1203860000, 0.1523860000, 0.2218670000, 0.3590890000, 0.6085510000, 1.2436800000", \
                        "0.2052300000, 0.2223960000, 0.2640890000, 0.3553630000, 0.5448870000, 0.9063920000, 1.5784500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242289, 0.0040568562, 0.0115557839, 0.0329161637, 0.0937603060, 0.2670722827");
                    values("0.0045347600, 0.0061628400, 0.0115251000, 0.0277747000, 0.0740591000, 0.2059040000, 0.5814600000", \
                        "0.0073960300, 0.0092602400, 0.0134815000, 0.0279394000, 0.0740638000, 0.2059050000, 0.5814600000", \
                        "0.0120513000, 0.0148243000, 0.0208063000, 0.0330049000, 0.0743503000, 0.2059090000, 0.5814620000", \
                        "0.0204264000, 0.0243692000, 0.0330654000, 0.0502970000, 0.0849108000, 0.2060260000, 0.5814710000", \
                        "0.0366830000, 0.0422298000, 0.0544815000, 0.0792407000, 0.1257640000, 0.2252590000, 0.5815470000", \
                        "0.0700041000, 0.0775020000, 0.0947502000, 0.1296470000, 0.1966600000, 0.3187510000, 0.6115900000", \
                        "0.1434340000, 0.1519020000, 0.1745760000, 0.2238690000, 0.3182950000, 0.4955490000, 0.8120230000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014242289, 0.0040568562, 0.0115557839, 0.0329161637, 0.0937603060, 0.2670722827");
                    values("0.0094954400, 0.0145104000, 0.0287998000, 0.0694934000, 0.1854150000, 0.5156120000, 1.4561700000", \
                        "0.0116560000, 0.0156459000, 0.0288000000, 0.0694937000, 0.1854190000, 0.5156130000, 1.4561700000", \
                        "0.0178489000, 0.0224375000, 0.0330169000, 0.0697544000, 0.1854260000, 0.5156140000, 1.4561700000", \
                        "0.0267665000, 0.0334612000, 0.0479014000, 0.0792396000, 0.1856370000, 0.5156450000, 1.4561700000", \
                        "0.0419706000, 0.0507267000, 0.0717001000, 0.1133190000, 0.2040060000, 0.5156320000, 1.4562200000", \
                        "0.0743045000, 0.0841398000, 0.1098910000, 0.1696240000, 0.2820620000, 0.5465360000, 1.4562500000", \
                        "0.1480830000, 0.1579430000, 0.1863270000, 0.2593820000, 0.4221260000, 0.7174900000, 1.5000200000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
