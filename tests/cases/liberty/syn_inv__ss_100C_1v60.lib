/* Synthetic Liberty written for the tests of the Liberty gates: made-up round
   figures on the table axes of the Library specification, section 7; no simulation. */
library ("syn_cells__ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.6;
    nom_temperature : 100.0;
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
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        temperature : 100.0;
        process : 1.0;
    }
    default_operating_conditions : "ss_100C_1v60";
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
        cell_leakage_power : 0.0032000;
        leakage_power () {
            value : 0.0048000;
            when : "A";
        }
        leakage_power () {
            value : 0.0016000;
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
            max_capacitance : 0.1100000;
            max_transition : 1.5000000;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0012285, 0.0030184, 0.0074162, 0.0182215, 0.0447702, 0.1100000");
                    values("0.0316800, 0.0421703, 0.0679450, 0.1312733, 0.2868702, 0.6691707, 1.6084800", \
                        "0.0379443, 0.0484346, 0.0742093, 0.1375375, 0.2931345, 0.6754350, 1.6147443", \
                        "0.0523838, 0.0628741, 0.0886488, 0.1519771, 0.3075740, 0.6898745, 1.6291838", \
                        "0.0856675, 0.0961579, 0.1219326, 0.1852608, 0.3408577, 0.7231582, 1.6624675", \
                        "0.1623893, 0.1728796, 0.1986543, 0.2619825, 0.4175795, 0.7998800, 1.7391893", \
                        "0.3392366, 0.3497270, 0.3755017, 0.4388299, 0.5944268, 0.9767273, 1.9160366", \
                        "0.7468800, 0.7573703, 0.7831450, 0.8464733, 1.0020702, 1.3843707, 2.3236800");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0012285, 0.0030184, 0.0074162, 0.0182215, 0.0447702, 0.1100000");
                    values("0.0237600, 0.0301708, 0.0459220, 0.0846225, 0.1797096, 0.4133376, 0.9873600", \
                        "0.0279362, 0.0343470, 0.0500982, 0.0887987, 0.1838858, 0.4175138, 0.9915362", \
                        "0.0375625, 0.0439733, 0.0597245, 0.0984251, 0.1935121, 0.4271402, 1.0011625", \
                        "0.0597517, 0.0661624, 0.0819136, 0.1206142, 0.2157012, 0.4493293, 1.0233517", \
                        "0.1108995, 0.1173103, 0.1330615, 0.1717621, 0.2668491, 0.5004772, 1.0744995", \
                        "0.2287978, 0.2352085, 0.2509597, 0.2896603, 0.3847473, 0.6183754, 1.1923978", \
                        "0.5005600, 0.5069708, 0.5227220, 0.5614225, 0.6565096, 0.8901376, 1.4641600");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0012285, 0.0030184, 0.0074162, 0.0182215, 0.0447702, 0.1100000");
                    values("0.0329600, 0.0436835, 0.0700309, 0.1347664, 0.2938211, 0.6846171, 1.6448000", \
                        "0.0350481, 0.0457716, 0.0721190, 0.1368545, 0.2959092, 0.6867052, 1.6468881", \
                        "0.0398613, 0.0505847, 0.0769322, 0.1416677, 0.3007224, 0.6915184, 1.6517013", \
                        "0.0509558, 0.0616793, 0.0880268, 0.1527623, 0.3118169, 0.7026130, 1.6627958", \
                        "0.0765298, 0.0872532, 0.1136007, 0.1783362, 0.3373909, 0.7281869, 1.6883698", \
                        "0.1354789, 0.1462023, 0.1725498, 0.2372853, 0.3963400, 0.7871360, 1.7473189", \
                        "0.2713600, 0.2820835, 0.3084309, 0.3731664, 0.5322211, 0.9230171, 1.8832000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0012285, 0.0030184, 0.0074162, 0.0182215, 0.0447702, 0.1100000");
                    values("0.0178400, 0.0233183, 0.0367784, 0.0698498, 0.1511060, 0.3507518, 0.8412800", \
                        "0.0195105, 0.0249888, 0.0384489, 0.0715203, 0.1527765, 0.3524223, 0.8429505", \
                        "0.0233610, 0.0288393, 0.0422994, 0.0753708, 0.1566270, 0.3562728, 0.8468010", \
                        "0.0322367, 0.0377150, 0.0511751, 0.0842465, 0.1655027, 0.3651485, 0.8556767", \
                        "0.0526958, 0.0581741, 0.0716342, 0.1047056, 0.1859618, 0.3856076, 0.8761358", \
                        "0.0998551, 0.1053334, 0.1187935, 0.1518649, 0.2331211, 0.4327669, 0.9232951", \
                        "0.2085600, 0.2140383, 0.2274984, 0.2605698, 0.3418260, 0.5414718, 1.0320000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0012285, 0.0030184, 0.0074162, 0.0182215, 0.0447702, 0.1100000");
                    values("0.0086600, 0.0095925, 0.0118836, 0.0175127, 0.0313436, 0.0653258, 0.1488200", \
                        "0.0086861, 0.0096186, 0.0119097, 0.0175388, 0.0313697, 0.0653519, 0.1488461", \
                        "0.0087463, 0.0096787, 0.0119698, 0.0175990, 0.0314298, 0.0654121, 0.1489063", \
                        "0.0088849, 0.0098174, 0.0121085, 0.0177377, 0.0315685, 0.0655508, 0.1490449", \
                        "0.0092046, 0.0101371, 0.0124282, 0.0180574, 0.0318882, 0.0658705, 0.1493646", \
                        "0.0099415, 0.0108740, 0.0131650, 0.0187942, 0.0326251, 0.0666073, 0.1501015", \
                        "0.0116400, 0.0125725, 0.0148636, 0.0204927, 0.0343236, 0.0683058, 0.1518000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0012285, 0.0030184, 0.0074162, 0.0182215, 0.0447702, 0.1100000");
                    values("-0.0026100, -0.0035425, -0.0058336, -0.0114627, -0.0252936, -0.0592758, -0.1427700", \
                        "-0.0025708, -0.0035033, -0.0057944, -0.0114236, -0.0252544, -0.0592367, -0.1427308", \
                        "-0.0024806, -0.0034131, -0.0057042, -0.0113333, -0.0251642, -0.0591464, -0.1426406", \
                        "-0.0022726, -0.0032051, -0.0054961, -0.0111253, -0.0249562, -0.0589384, -0.1424326", \
                        "-0.0017931, -0.0027255, -0.0050166, -0.0106458, -0.0244766, -0.0584589, -0.1419531", \
                        "-0.0006878, -0.0016202, -0.0039113, -0.0095405, -0.0233713, -0.0573536, -0.1408478", \
                        "0.0018600, 0.0009275, -0.0013636, -0.0069927, -0.0208236, -0.0548058, -0.1383000");
                }
            }
        }
    }
}
