/* Synthetic Liberty written for the tests of the Liberty gates: made-up round
   figures on the table axes of the Library specification, section 7; no simulation. */
library ("syn_cells__ff_n40C_1v95") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.95;
    nom_temperature : -40.0;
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
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.95;
        temperature : -40.0;
        process : 1.0;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
        cell_leakage_power : 0.0014000;
        leakage_power () {
            value : 0.0021000;
            when : "A";
        }
        leakage_power () {
            value : 0.0007000;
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
            max_capacitance : 0.2200000;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013789, 0.0038030, 0.0104881, 0.0289249, 0.0797714, 0.2200000");
                    values("0.0138600, 0.0193973, 0.0346686, 0.0767850, 0.1929368, 0.5132698, 1.3967100", \
                        "0.0166006, 0.0221379, 0.0374092, 0.0795256, 0.1956775, 0.5160105, 1.3994506", \
                        "0.0229179, 0.0284552, 0.0437265, 0.0858429, 0.2019947, 0.5223278, 1.4057679", \
                        "0.0374795, 0.0430169, 0.0582881, 0.1004045, 0.2165564, 0.5368894, 1.4203295", \
                        "0.0710453, 0.0765826, 0.0918539, 0.1339703, 0.2501221, 0.5704552, 1.4538953", \
                        "0.1484160, 0.1539534, 0.1692246, 0.2113410, 0.3274929, 0.6478259, 1.5312660", \
                        "0.3267600, 0.3322973, 0.3475686, 0.3896850, 0.5058368, 0.8261698, 1.7096100");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013789, 0.0038030, 0.0104881, 0.0289249, 0.0797714, 0.2200000");
                    values("0.0103950, 0.0137789, 0.0231114, 0.0488491, 0.1198308, 0.3155899, 0.8554700", \
                        "0.0122221, 0.0156060, 0.0249385, 0.0506762, 0.1216579, 0.3174170, 0.8572971", \
                        "0.0164336, 0.0198175, 0.0291500, 0.0548877, 0.1258695, 0.3216285, 0.8615086", \
                        "0.0261414, 0.0295253, 0.0388577, 0.0645955, 0.1355772, 0.3313363, 0.8712164", \
                        "0.0485185, 0.0519025, 0.0612349, 0.0869727, 0.1579544, 0.3537134, 0.8935935", \
                        "0.1000990, 0.1034829, 0.1128154, 0.1385532, 0.2095349, 0.4052939, 0.9451740", \
                        "0.2189950, 0.2223789, 0.2317114, 0.2574491, 0.3284308, 0.5241899, 1.0640700");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013789, 0.0038030, 0.0104881, 0.0289249, 0.0797714, 0.2200000");
                    values("0.0144200, 0.0200804, 0.0356910, 0.0787433, 0.1974763, 0.5249278, 1.4280000", \
                        "0.0153335, 0.0209939, 0.0366046, 0.0796568, 0.1983899, 0.5258414, 1.4289135", \
                        "0.0174393, 0.0230997, 0.0387103, 0.0817626, 0.2004956, 0.5279471, 1.4310193", \
                        "0.0222932, 0.0279536, 0.0435642, 0.0866165, 0.2053495, 0.5328010, 1.4358732", \
                        "0.0334818, 0.0391421, 0.0547528, 0.0978051, 0.2165381, 0.5439896, 1.4470618", \
                        "0.0592720, 0.0649324, 0.0805430, 0.1235953, 0.2423283, 0.5697799, 1.4728520", \
                        "0.1187200, 0.1243804, 0.1399910, 0.1830433, 0.3017763, 0.6292278, 1.5323000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013789, 0.0038030, 0.0104881, 0.0289249, 0.0797714, 0.2200000");
                    values("0.0078050, 0.0106967, 0.0186717, 0.0406658, 0.1013229, 0.2686079, 0.7299600", \
                        "0.0085358, 0.0114275, 0.0194025, 0.0413966, 0.1020537, 0.2693388, 0.7306908", \
                        "0.0102204, 0.0131122, 0.0210872, 0.0430813, 0.1037383, 0.2710234, 0.7323754", \
                        "0.0141035, 0.0169953, 0.0249703, 0.0469644, 0.1076214, 0.2749065, 0.7362585", \
                        "0.0230544, 0.0259461, 0.0339211, 0.0559152, 0.1165723, 0.2838573, 0.7452094", \
                        "0.0436866, 0.0465783, 0.0545533, 0.0765474, 0.1372045, 0.3044895, 0.7658416", \
                        "0.0912450, 0.0941367, 0.1021117, 0.1241058, 0.1847629, 0.3520479, 0.8134000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013789, 0.0038030, 0.0104881, 0.0289249, 0.0797714, 0.2200000");
                    values("0.0089706, 0.0106417, 0.0152504, 0.0279605, 0.0630135, 0.1596854, 0.4262950", \
                        "0.0089967, 0.0106678, 0.0152765, 0.0279866, 0.0630396, 0.1597115, 0.4263211", \
                        "0.0090569, 0.0107280, 0.0153366, 0.0280467, 0.0630997, 0.1597716, 0.4263813", \
                        "0.0091956, 0.0108667, 0.0154753, 0.0281854, 0.0632384, 0.1599103, 0.4265199", \
                        "0.0095152, 0.0111863, 0.0157950, 0.0285051, 0.0635581, 0.1602300, 0.4268396", \
                        "0.0102521, 0.0119232, 0.0165318, 0.0292420, 0.0642949, 0.1609669, 0.4275765", \
                        "0.0119506, 0.0136217, 0.0182304, 0.0309405, 0.0659935, 0.1626654, 0.4292750");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013789, 0.0038030, 0.0104881, 0.0289249, 0.0797714, 0.2200000");
                    values("-0.0029206, -0.0045917, -0.0092004, -0.0219105, -0.0569635, -0.1536354, -0.4202450", \
                        "-0.0028815, -0.0045526, -0.0091612, -0.0218713, -0.0569243, -0.1535962, -0.4202058", \
                        "-0.0027912, -0.0044623, -0.0090710, -0.0217811, -0.0568341, -0.1535060, -0.4201156", \
                        "-0.0025832, -0.0042543, -0.0088629, -0.0215731, -0.0566260, -0.1532980, -0.4199076", \
                        "-0.0021037, -0.0037748, -0.0083834, -0.0210935, -0.0561465, -0.1528184, -0.4194281", \
                        "-0.0009984, -0.0026695, -0.0072781, -0.0199882, -0.0550412, -0.1517132, -0.4183228", \
                        "0.0015494, -0.0001217, -0.0047304, -0.0174405, -0.0524935, -0.1491654, -0.4157750");
                }
            }
        }
    }
}
