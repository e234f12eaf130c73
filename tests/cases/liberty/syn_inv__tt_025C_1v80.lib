/* Synthetic Liberty written for the tests of the Liberty gates: made-up round
   figures on the table axes of the Library specification, section 7; no simulation. */
library ("syn_cells__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;
    default_max_transition : 1.5000000;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        temperature : 25.0;
        process : 1.0;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("syn_inv") {
        area : 1.2512000;
        cell_leakage_power : 0.0020000;
        leakage_power () {
            value : 0.0030000;
            when : "A";
        }
        leakage_power () {
            value : 0.0010000;
            when : "!A";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024000;
            rise_capacitance : 0.0025000;
            fall_capacitance : 0.0023000;
            max_transition : 1.5000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1600000;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013077, 0.0034200, 0.0089443, 0.0233921, 0.0611780, 0.1600000");
                    values("0.0198000, 0.0270689, 0.0460796, 0.0957984, 0.2258293, 0.5659016, 1.4553000", \
                        "0.0237152, 0.0309841, 0.0499947, 0.0997136, 0.2297445, 0.5698168, 1.4592152", \
                        "0.0327399, 0.0400088, 0.0590194, 0.1087383, 0.2387691, 0.5788415, 1.4682399", \
                        "0.0535422, 0.0608111, 0.0798218, 0.1295406, 0.2595715, 0.5996438, 1.4890422", \
                        "0.1014933, 0.1087622, 0.1277729, 0.1774917, 0.3075226, 0.6475949, 1.5369933", \
                        "0.2120229, 0.2192918, 0.2383025, 0.2880213, 0.4180522, 0.7581245, 1.6475229", \
                        "0.4668000, 0.4740689, 0.4930796, 0.5427984, 0.6728293, 1.0129016, 1.9023000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013077, 0.0034200, 0.0089443, 0.0233921, 0.0611780, 0.1600000");
                    values("0.0148500, 0.0192921, 0.0309097, 0.0612935, 0.1407568, 0.3485788, 0.8921000", \
                        "0.0174601, 0.0219023, 0.0335199, 0.0639036, 0.1433669, 0.3511889, 0.8947101", \
                        "0.0234766, 0.0279187, 0.0395363, 0.0699201, 0.1493834, 0.3572054, 0.9007266", \
                        "0.0373448, 0.0417869, 0.0534045, 0.0837883, 0.1632516, 0.3710736, 0.9145948", \
                        "0.0693122, 0.0737543, 0.0853719, 0.1157557, 0.1952190, 0.4030410, 0.9465622", \
                        "0.1429986, 0.1474407, 0.1590583, 0.1894421, 0.2689054, 0.4767274, 1.0202486", \
                        "0.3128500, 0.3172921, 0.3289097, 0.3592935, 0.4387568, 0.6465788, 1.1901000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013077, 0.0034200, 0.0089443, 0.0233921, 0.0611780, 0.1600000");
                    values("0.0206000, 0.0280305, 0.0474636, 0.0982873, 0.2312077, 0.5788372, 1.4880000", \
                        "0.0219051, 0.0293355, 0.0487686, 0.0995924, 0.2325128, 0.5801423, 1.4893051", \
                        "0.0249133, 0.0323438, 0.0517768, 0.1026006, 0.2355210, 0.5831505, 1.4923133", \
                        "0.0318474, 0.0392779, 0.0587110, 0.1095347, 0.2424551, 0.5900846, 1.4992474", \
                        "0.0478311, 0.0552616, 0.0746947, 0.1255184, 0.2584388, 0.6060683, 1.5152311", \
                        "0.0846743, 0.0921048, 0.1115379, 0.1623616, 0.2952820, 0.6429115, 1.5520743", \
                        "0.1696000, 0.1770305, 0.1964636, 0.2472873, 0.3802077, 0.7278372, 1.6370000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013077, 0.0034200, 0.0089443, 0.0233921, 0.0611780, 0.1600000");
                    values("0.0111500, 0.0149460, 0.0248738, 0.0508381, 0.1187431, 0.2963364, 0.7608000", \
                        "0.0121940, 0.0159901, 0.0259178, 0.0518821, 0.1197871, 0.2973805, 0.7618440", \
                        "0.0146006, 0.0183966, 0.0283244, 0.0542887, 0.1221937, 0.2997870, 0.7642506", \
                        "0.0201479, 0.0239439, 0.0338717, 0.0598360, 0.1277410, 0.3053343, 0.7697979", \
                        "0.0329349, 0.0367309, 0.0466587, 0.0726230, 0.1405279, 0.3181213, 0.7825849", \
                        "0.0624094, 0.0662054, 0.0761332, 0.1020975, 0.1700025, 0.3475958, 0.8120594", \
                        "0.1303500, 0.1341460, 0.1440738, 0.1700381, 0.2379431, 0.4155364, 0.8800000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013077, 0.0034200, 0.0089443, 0.0233921, 0.0611780, 0.1600000");
                    values("0.0088300, 0.0101384, 0.0135603, 0.0225097, 0.0459153, 0.1071283, 0.2672200", \
                        "0.0088561, 0.0101645, 0.0135864, 0.0225358, 0.0459414, 0.1071544, 0.2672461", \
                        "0.0089163, 0.0102247, 0.0136466, 0.0225960, 0.0460015, 0.1072146, 0.2673063", \
                        "0.0090549, 0.0103634, 0.0137853, 0.0227347, 0.0461402, 0.1073532, 0.2674449", \
                        "0.0093746, 0.0106830, 0.0141049, 0.0230543, 0.0464599, 0.1076729, 0.2677646", \
                        "0.0101115, 0.0114199, 0.0148418, 0.0237912, 0.0471968, 0.1084098, 0.2685015", \
                        "0.0118100, 0.0131184, 0.0165403, 0.0254897, 0.0488953, 0.1101083, 0.2702000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013077, 0.0034200, 0.0089443, 0.0233921, 0.0611780, 0.1600000");
                    values("-0.0027800, -0.0040884, -0.0075103, -0.0164597, -0.0398653, -0.1010783, -0.2611700", \
                        "-0.0027408, -0.0040493, -0.0074712, -0.0164206, -0.0398261, -0.1010391, -0.2611308", \
                        "-0.0026506, -0.0039590, -0.0073809, -0.0163303, -0.0397359, -0.1009489, -0.2610406", \
                        "-0.0024426, -0.0037510, -0.0071729, -0.0161223, -0.0395278, -0.1007409, -0.2608326", \
                        "-0.0019631, -0.0032715, -0.0066934, -0.0156428, -0.0390483, -0.1002614, -0.2603531", \
                        "-0.0008578, -0.0021662, -0.0055881, -0.0145375, -0.0379430, -0.0991561, -0.2592478", \
                        "0.0016900, 0.0003816, -0.0030403, -0.0119897, -0.0353953, -0.0966083, -0.2567000");
                }
            }
        }
    }
}
