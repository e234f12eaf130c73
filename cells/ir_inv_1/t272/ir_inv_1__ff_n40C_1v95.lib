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
            value : 1.467055e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.2205840000;
            when : "A";
        }
        area : 3.7536000000;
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
            capacitance : 0.0030672949;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0030441744;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030904154;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243184, 0.0040573657, 0.0115579612, 0.0329244334, 0.0937897518, 0.2671729359");
                    values("-0.0032874270, -0.0048471548, -0.0096051805, -0.0236692544, -0.0641997614, -0.1798828882, -0.5095122522", \
                        "-0.0035132175, -0.0051198038, -0.0098466646, -0.0238134628, -0.0642593164, -0.1799051591, -0.5095202453", \
                        "-0.0034291140, -0.0051594668, -0.0100128631, -0.0239847898, -0.0643557653, -0.1799429872, -0.5095339889", \
                        "-0.0024395007, -0.0044023793, -0.0096389233, -0.0239246323, -0.0643876615, -0.1799565884, -0.5095390667", \
                        "0.0007198503, -0.0015437573, -0.0074526204, -0.0227048390, -0.0638466691, -0.1797269740, -0.5094305511", \
                        "0.0089117730, 0.0063079762, -0.0004600861, -0.0175124668, -0.0608893186, -0.1782219570, -0.5087087216", \
                        "0.0286365300, 0.0257130697, 0.0180023384, -0.0014180638, -0.0494367170, -0.1716999140, -0.5052679173");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243184, 0.0040573657, 0.0115579612, 0.0329244334, 0.0937897518, 0.2671729359");
                    values("0.0091960050, 0.0111278302, 0.0164793884, 0.0311851562, 0.0721193410, 0.1879858345, 0.5176906557", \
                        "0.0091637715, 0.0109891462, 0.0161839634, 0.0308279162, 0.0718886560, 0.1878824845, 0.5176477557", \
                        "0.0094768050, 0.0112111147, 0.0162167234, 0.0306101012, 0.0715871860, 0.1876874845, 0.5175580557", \
                        "0.0105524055, 0.0121704367, 0.0169555784, 0.0309767012, 0.0715403860, 0.1874905345, 0.5174118057", \
                        "0.0135973890, 0.0149752777, 0.0193784534, 0.0328393412, 0.0726068410, 0.1877986345, 0.5173513557", \
                        "0.0215853300, 0.0225259897, 0.0261053684, 0.0384937562, 0.0768861160, 0.1903180345, 0.5183946057", \
                        "0.0411629400, 0.0416229247, 0.0438870284, 0.0539449712, 0.0896406760, 0.1997462845, 0.5238799557");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2671729359;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243184, 0.0040573657, 0.0115579612, 0.0329244334, 0.0937897518, 0.2671729359");
                    values("0.0077778800, 0.0095278400, 0.0141046000, 0.0267432000, 0.0623621000, 0.1636200000, 0.4519820000", \
                        "0.0091248800, 0.0119282000, 0.0178377000, 0.0305631000, 0.0661975000, 0.1674710000, 0.4558390000", \
                        "0.0093592800, 0.0134918000, 0.0223954000, 0.0393877000, 0.0751814000, 0.1763940000, 0.4647470000", \
                        "0.0062791500, 0.0122418000, 0.0251766000, 0.0505106000, 0.0963007000, 0.1972040000, 0.4853600000", \
                        "-0.0060948000, 0.0025368900, 0.0212773000, 0.0580917000, 0.1261720000, 0.2463190000, 0.5333120000", \
                        "-0.0418365000, -0.0296055000, -0.0026179000, 0.0507810000, 0.1499210000, 0.3283710000, 0.6460790000", \
                        "-0.1330100000, -0.1165800000, -0.0787747000, -0.0019413600, 0.1419830000, 0.4025870000, 0.8656240000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243184, 0.0040573657, 0.0115579612, 0.0329244334, 0.0937897518, 0.2671729359");
                    values("0.0128249000, 0.0165196000, 0.0268247000, 0.0552402000, 0.1345300000, 0.3590760000, 0.9980710000", \
                        "0.0177161000, 0.0214269000, 0.0313737000, 0.0596358000, 0.1391090000, 0.3638620000, 1.0029600000", \
                        "0.0250532000, 0.0307702000, 0.0430340000, 0.0708219000, 0.1500890000, 0.3749990000, 1.0142700000", \
                        "0.0369536000, 0.0450884000, 0.0630660000, 0.0980166000, 0.1765600000, 0.4011050000, 1.0404400000", \
                        "0.0594375000, 0.0700855000, 0.0947724000, 0.1458070000, 0.2398230000, 0.4627530000, 1.1013000000", \
                        "0.1052150000, 0.1190900000, 0.1513890000, 0.2211740000, 0.3587090000, 0.6084040000, 1.2438100000", \
                        "0.2033680000, 0.2207170000, 0.2627490000, 0.3544070000, 0.5442890000, 0.9061570000, 1.5785600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243184, 0.0040573657, 0.0115579612, 0.0329244334, 0.0937897518, 0.2671729359");
                    values("0.0043656100, 0.0059676700, 0.0113158000, 0.0275667000, 0.0738652000, 0.2057560000, 0.5814660000", \
                        "0.0071690100, 0.0090722200, 0.0133079000, 0.0277376000, 0.0738698000, 0.2057580000, 0.5814670000", \
                        "0.0117171000, 0.0145508000, 0.0206072000, 0.0328342000, 0.0741601000, 0.2057620000, 0.5814690000", \
                        "0.0199535000, 0.0239821000, 0.0327790000, 0.0501046000, 0.0847432000, 0.2058800000, 0.5814780000", \
                        "0.0360263000, 0.0416868000, 0.0540830000, 0.0789658000, 0.1255970000, 0.2251260000, 0.5815540000", \
                        "0.0691521000, 0.0767609000, 0.0941951000, 0.1292720000, 0.1964170000, 0.3186270000, 0.6115870000", \
                        "0.1425790000, 0.1510210000, 0.1738260000, 0.2233390000, 0.3179640000, 0.4953730000, 0.8120080000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243184, 0.0040573657, 0.0115579612, 0.0329244334, 0.0937897518, 0.2671729359");
                    values("0.0089666500, 0.0139826000, 0.0282731000, 0.0689775000, 0.1849310000, 0.5152430000, 1.4561800000", \
                        "0.0112596000, 0.0151860000, 0.0282733000, 0.0689806000, 0.1849320000, 0.5152440000, 1.4561800000", \
                        "0.0173252000, 0.0220072000, 0.0325895000, 0.0692487000, 0.1849380000, 0.5152460000, 1.4561800000", \
                        "0.0259949000, 0.0328358000, 0.0474586000, 0.0788161000, 0.1851550000, 0.5152760000, 1.4561900000", \
                        "0.0410078000, 0.0498620000, 0.0710408000, 0.1128990000, 0.2035970000, 0.5152570000, 1.4562400000", \
                        "0.0732473000, 0.0831409000, 0.1090180000, 0.1689950000, 0.2816910000, 0.5462070000, 1.4562700000", \
                        "0.1470940000, 0.1568970000, 0.1853230000, 0.2585460000, 0.4215910000, 0.7172490000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
