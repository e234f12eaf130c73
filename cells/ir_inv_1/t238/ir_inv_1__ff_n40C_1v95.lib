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
            capacitance : 0.0030468949;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0030244359;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030693538;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243396, 0.0040574867, 0.0115584782, 0.0329263969, 0.0937967433, 0.2671968356");
                    values("-0.0033405255, -0.0049020097, -0.0096458555, -0.0237154129, -0.0642483951, -0.1799410269, -0.5096025279", \
                        "-0.0035624940, -0.0051686527, -0.0098882346, -0.0238597539, -0.0643080105, -0.1799633115, -0.5096105209", \
                        "-0.0034749195, -0.0052060927, -0.0100606731, -0.0240315196, -0.0644047305, -0.1800011785, -0.5096242782", \
                        "-0.0024784870, -0.0044434360, -0.0096840111, -0.0239701726, -0.0644366325, -0.1800148695, -0.5096293794", \
                        "0.0006894654, -0.0015784180, -0.0074928020, -0.0227490319, -0.0638956011, -0.1797853155, -0.5095209145", \
                        "0.0088911030, 0.0062823713, -0.0004929786, -0.0175533661, -0.0609368369, -0.1782802704, -0.5087991259", \
                        "0.0286238550, 0.0256960643, 0.0179779284, -0.0014525866, -0.0494814195, -0.1717575301, -0.5053585186");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243396, 0.0040574867, 0.0115584782, 0.0329263969, 0.0937967433, 0.2671968356");
                    values("0.0091438425, 0.0110748473, 0.0164329434, 0.0311418584, 0.0720797280, 0.1879569419, 0.5176881164", \
                        "0.0091148265, 0.0109394588, 0.0161343984, 0.0307832534, 0.0718426080, 0.1878496919, 0.5176471664", \
                        "0.0094305510, 0.0111643328, 0.0161696934, 0.0305636834, 0.0715440630, 0.1876566419, 0.5175574664", \
                        "0.0105098955, 0.0121259558, 0.0169101084, 0.0309308684, 0.0714970680, 0.1874557919, 0.5174112164", \
                        "0.0135628935, 0.0149359643, 0.0193351284, 0.0327950684, 0.0725641080, 0.1877658419, 0.5173488164", \
                        "0.0215634900, 0.0224968943, 0.0260675034, 0.0384510434, 0.0768443580, 0.1902852419, 0.5183940164", \
                        "0.0411533850, 0.0416068943, 0.0438600834, 0.0539071334, 0.0895998930, 0.1997134919, 0.5238774164");
                }
                related_pin : "A";
            }
            max_capacitance : 0.2671968356;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243396, 0.0040574867, 0.0115584782, 0.0329263969, 0.0937967433, 0.2671968356");
                    values("0.0077239900, 0.0094858000, 0.0140643000, 0.0267046000, 0.0623262000, 0.1635920000, 0.4519830000", \
                        "0.0090420700, 0.0118628000, 0.0177924000, 0.0305246000, 0.0661616000, 0.1674430000, 0.4558400000", \
                        "0.0092379400, 0.0133937000, 0.0223262000, 0.0393446000, 0.0751454000, 0.1763660000, 0.4647470000", \
                        "0.0061036600, 0.0120999000, 0.0250743000, 0.0504448000, 0.0962632000, 0.1971760000, 0.4853610000", \
                        "-0.0063489400, 0.0023307400, 0.0211292000, 0.0579942000, 0.1261150000, 0.2462920000, 0.5333120000", \
                        "-0.0421932000, -0.0299017000, -0.0028326500, 0.0506409000, 0.1498360000, 0.3283310000, 0.6460800000", \
                        "-0.1334760000, -0.1169860000, -0.0790816000, -0.0021446000, 0.1418620000, 0.4025280000, 0.8656250000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243396, 0.0040574867, 0.0115584782, 0.0329263969, 0.0937967433, 0.2671968356");
                    values("0.0127279000, 0.0164240000, 0.0267329000, 0.0551533000, 0.1344500000, 0.3590150000, 0.9980720000", \
                        "0.0176018000, 0.0213375000, 0.0312835000, 0.0595482000, 0.1390280000, 0.3638010000, 1.0029700000", \
                        "0.0248849000, 0.0306352000, 0.0429382000, 0.0707347000, 0.1500080000, 0.3749370000, 1.0142700000", \
                        "0.0367187000, 0.0448921000, 0.0629243000, 0.0979258000, 0.1764800000, 0.4010430000, 1.0404400000", \
                        "0.0591323000, 0.0698250000, 0.0945704000, 0.1456730000, 0.2397440000, 0.4626900000, 1.1013000000", \
                        "0.1048190000, 0.1187490000, 0.1511220000, 0.2209820000, 0.3585910000, 0.6083430000, 1.2438100000", \
                        "0.2028870000, 0.2202820000, 0.2623990000, 0.3541530000, 0.5441190000, 0.9060740000, 1.5785600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243396, 0.0040574867, 0.0115584782, 0.0329263969, 0.0937967433, 0.2671968356");
                    values("0.0043263100, 0.0059229500, 0.0112633000, 0.0275142000, 0.0738163000, 0.2057180000, 0.5814650000", \
                        "0.0071126900, 0.0090261500, 0.0132670000, 0.0276883000, 0.0738208000, 0.2057200000, 0.5814660000", \
                        "0.0116325000, 0.0144828000, 0.0205600000, 0.0327951000, 0.0741132000, 0.2057240000, 0.5814680000", \
                        "0.0198341000, 0.0238845000, 0.0327085000, 0.0500585000, 0.0847031000, 0.2058430000, 0.5814770000", \
                        "0.0358583000, 0.0415486000, 0.0539807000, 0.0788983000, 0.1255570000, 0.2250950000, 0.5815530000", \
                        "0.0689357000, 0.0765642000, 0.0940435000, 0.1291710000, 0.1963570000, 0.3185980000, 0.6115860000", \
                        "0.1423570000, 0.1507780000, 0.1736060000, 0.2231940000, 0.3178710000, 0.4953300000, 0.8120050000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014243396, 0.0040574867, 0.0115584782, 0.0329263969, 0.0937967433, 0.2671968356");
                    values("0.0088326300, 0.0138498000, 0.0281415000, 0.0688471000, 0.1848080000, 0.5151480000, 1.4561800000", \
                        "0.0111656000, 0.0150761000, 0.0281412000, 0.0688509000, 0.1848100000, 0.5151490000, 1.4561800000", \
                        "0.0171881000, 0.0218944000, 0.0324847000, 0.0691223000, 0.1848140000, 0.5151510000, 1.4561800000", \
                        "0.0257934000, 0.0326701000, 0.0473444000, 0.0787127000, 0.1850340000, 0.5151820000, 1.4561900000", \
                        "0.0407610000, 0.0496336000, 0.0708631000, 0.1127880000, 0.2034930000, 0.5151600000, 1.4562400000", \
                        "0.0729780000, 0.0828740000, 0.1087810000, 0.1688250000, 0.2815930000, 0.5461230000, 1.4562700000", \
                        "0.1468420000, 0.1566190000, 0.1850530000, 0.2583110000, 0.4214290000, 0.7171820000, 1.5000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
