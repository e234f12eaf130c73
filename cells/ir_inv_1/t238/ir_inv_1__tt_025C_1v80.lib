library ("ir_t238_ir_inv_1__tt_025C_1v80") {
    /* ir_inv_1, template t238, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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
            value : 0.0002041218;
            when : "!A";
        }
        leakage_power () {
            value : 0.1325131200;
            when : "A";
        }
        area : 4.3792000000;
        cell_leakage_power : 0.0663586209;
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
            capacitance : 0.0024607556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024062833;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025152278;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599883, 0.0036991362, 0.0100615637, 0.0273672173, 0.0744381892, 0.2024701288");
                    values("-0.0026765460, -0.0039286376, -0.0075483209, -0.0177383670, -0.0457195529, -0.1219523765, -0.3293549098", \
                        "-0.0029360340, -0.0041709950, -0.0077295701, -0.0178377990, -0.0457602599, -0.1219680671, -0.3293607508", \
                        "-0.0031183560, -0.0044053190, -0.0079774607, -0.0180122424, -0.0458464745, -0.1220022995, -0.3293738818", \
                        "-0.0030798540, -0.0044488970, -0.0081382547, -0.0182142492, -0.0459835337, -0.1220670599, -0.3293995300", \
                        "-0.0025042770, -0.0040039190, -0.0079079807, -0.0182253912, -0.0460976249, -0.1221493469, -0.3294363814", \
                        "-0.0005603598, -0.0022667325, -0.0065668277, -0.0174179238, -0.0457798061, -0.1220771075, -0.3294233638", \
                        "0.0046488240, 0.0026798410, -0.0022181987, -0.0141387612, -0.0437522141, -0.1210645715, -0.3289828624");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599883, 0.0036991362, 0.0100615637, 0.0273672173, 0.0744381892, 0.2024701288");
                    values("0.0078267960, 0.0093674170, 0.0133557793, 0.0238215468, 0.0519402679, 0.1282313335, 0.3356565914", \
                        "0.0076631400, 0.0091623790, 0.0131484193, 0.0236818668, 0.0518706079, 0.1282007335, 0.3356421914", \
                        "0.0076299660, 0.0090671050, 0.0129709393, 0.0234917868, 0.0517485679, 0.1281359335, 0.3356115914", \
                        "0.0078221880, 0.0091972270, 0.0129853393, 0.0233701068, 0.0515939479, 0.1280351335, 0.3355485914", \
                        "0.0085245840, 0.0098175790, 0.0134538793, 0.0236037468, 0.0515921479, 0.1279559335, 0.3354729914", \
                        "0.0105157980, 0.0116590510, 0.0150405793, 0.0248099268, 0.0522928879, 0.1282007335, 0.3355287914", \
                        "0.0156988620, 0.0165882790, 0.0194831593, 0.0285470868, 0.0551019679, 0.1298909335, 0.3362865914");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2024701288;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599883, 0.0036991362, 0.0100615637, 0.0273672173, 0.0744381892, 0.2024701288");
                    values("0.0135983000, 0.0170387000, 0.0259186000, 0.0492854000, 0.1122220000, 0.2830950000, 0.7477330000", \
                        "0.0179000000, 0.0214584000, 0.0304125000, 0.0539343000, 0.1169740000, 0.2878980000, 0.7525570000", \
                        "0.0239977000, 0.0296285000, 0.0410843000, 0.0648416000, 0.1279980000, 0.2989850000, 0.7636810000", \
                        "0.0309564000, 0.0396155000, 0.0573617000, 0.0897946000, 0.1536760000, 0.3246650000, 0.7893530000", \
                        "0.0372118000, 0.0502123000, 0.0771594000, 0.1271300000, 0.2127620000, 0.3843040000, 0.8487330000", \
                        "0.0380747000, 0.0573355000, 0.0974597000, 0.1729530000, 0.3045380000, 0.5232880000, 0.9865240000", \
                        "0.0212181000, 0.0492599000, 0.1082810000, 0.2203810000, 0.4191880000, 0.7550540000, 1.3076100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599883, 0.0036991362, 0.0100615637, 0.0273672173, 0.0744381892, 0.2024701288");
                    values("0.0160818000, 0.0206982000, 0.0327002000, 0.0642625000, 0.1490960000, 0.3792640000, 1.0050600000", \
                        "0.0213754000, 0.0258276000, 0.0377682000, 0.0694801000, 0.1544850000, 0.3847540000, 1.0106000000", \
                        "0.0312564000, 0.0375824000, 0.0502812000, 0.0818710000, 0.1670240000, 0.3974330000, 1.0233600000", \
                        "0.0450881000, 0.0552324000, 0.0753826000, 0.1113440000, 0.1963000000, 0.4267960000, 1.0528100000", \
                        "0.0647610000, 0.0802793000, 0.1121450000, 0.1691300000, 0.2648360000, 0.4949670000, 1.1208800000", \
                        "0.0954334000, 0.1176150000, 0.1648700000, 0.2540830000, 0.4037720000, 0.6534780000, 1.2786200000", \
                        "0.1474130000, 0.1783540000, 0.2451990000, 0.3764880000, 0.6108570000, 0.9907050000, 1.6443400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599883, 0.0036991362, 0.0100615637, 0.0273672173, 0.0744381892, 0.2024701288");
                    values("0.0076853200, 0.0117563000, 0.0228298000, 0.0529458000, 0.1348580000, 0.3576650000, 0.9636930000", \
                        "0.0091630200, 0.0124549000, 0.0228303000, 0.0529491000, 0.1348640000, 0.3576650000, 0.9636930000", \
                        "0.0151455000, 0.0188220000, 0.0268608000, 0.0533429000, 0.1348720000, 0.3576740000, 0.9636970000", \
                        "0.0253078000, 0.0309467000, 0.0423254000, 0.0643760000, 0.1358130000, 0.3577020000, 0.9637090000", \
                        "0.0429599000, 0.0514976000, 0.0689239000, 0.1007880000, 0.1603280000, 0.3586630000, 0.9637940000", \
                        "0.0756083000, 0.0882309000, 0.1141920000, 0.1626080000, 0.2463350000, 0.4079140000, 0.9638870000", \
                        "0.1387760000, 0.1572550000, 0.1957870000, 0.2678200000, 0.3948020000, 0.6084700000, 1.0547200000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013599883, 0.0036991362, 0.0100615637, 0.0273672173, 0.0744381892, 0.2024701288");
                    values("0.0121727000, 0.0183730000, 0.0352390000, 0.0811112000, 0.2058860000, 0.5452720000, 1.4683900000", \
                        "0.0131099000, 0.0185536000, 0.0352387000, 0.0811133000, 0.2058880000, 0.5452730000, 1.4683900000", \
                        "0.0203658000, 0.0244492000, 0.0374921000, 0.0811135000, 0.2058910000, 0.5452780000, 1.4684000000", \
                        "0.0325616000, 0.0394226000, 0.0532730000, 0.0874671000, 0.2058920000, 0.5452810000, 1.4684100000", \
                        "0.0522400000, 0.0634114000, 0.0852775000, 0.1237350000, 0.2188380000, 0.5452920000, 1.4684300000", \
                        "0.0849845000, 0.1015410000, 0.1364050000, 0.1982550000, 0.2991870000, 0.5673130000, 1.4684200000", \
                        "0.1471630000, 0.1694310000, 0.2190960000, 0.3164630000, 0.4784830000, 0.7378260000, 1.4999900000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
