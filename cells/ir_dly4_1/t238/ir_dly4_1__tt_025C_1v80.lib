library ("ir_t238_ir_dly4_1__tt_025C_1v80") {
    /* ir_dly4_1, template t238, corner tt_025C_1v80: section tt of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, 25.0 C, VDD 1.8 V; */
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

    cell ("ir_dly4_1") {
        leakage_power () {
            value : 0.0208713600;
            when : "!A";
        }
        leakage_power () {
            value : 0.0208713600;
            when : "A";
        }
        area : 14.2324000000;
        cell_leakage_power : 0.0208713600;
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
            capacitance : 0.0015298917;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014869222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015728611;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011791613, 0.0027808430, 0.0065581251, 0.0154661752, 0.0364742321, 0.0860180093");
                    values("0.0430867800, 0.0418796186, 0.0391702344, 0.0330029774, 0.0186250361, -0.0152830960, -0.0954572551", \
                        "0.0429264000, 0.0417168986, 0.0390066144, 0.0328373774, 0.0184630361, -0.0154495960, -0.0956260951", \
                        "0.0427147200, 0.0415043186, 0.0387938544, 0.0326210174, 0.0182445161, -0.0156697360, -0.0958471351", \
                        "0.0425197800, 0.0413093786, 0.0385980144, 0.0324273374, 0.0180490361, -0.0158680960, -0.0960588151", \
                        "0.0424216800, 0.0412130786, 0.0385024344, 0.0323339174, 0.0179574161, -0.0159537760, -0.0961565551", \
                        "0.0426508200, 0.0414411386, 0.0387321144, 0.0325612574, 0.0181894361, -0.0157233760, -0.0959311951", \
                        "0.0437909400, 0.0425803586, 0.0398711544, 0.0337031774, 0.0193272161, -0.0145830760, -0.0947908951");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011791613, 0.0027808430, 0.0065581251, 0.0154661752, 0.0364742321, 0.0860180093");
                    values("0.0400842000, 0.0411839186, 0.0437964144, 0.0499749974, 0.0645162161, 0.0986939840, 0.1790816249", \
                        "0.0400588200, 0.0411536786, 0.0437602344, 0.0499379174, 0.0644764361, 0.0986513240, 0.1790420249", \
                        "0.0399625200, 0.0410575586, 0.0436615944, 0.0498223574, 0.0643489961, 0.0985165040, 0.1789124249", \
                        "0.0396849600, 0.0407684786, 0.0433620744, 0.0495195974, 0.0640368761, 0.0982076240, 0.1786028249", \
                        "0.0392335200, 0.0403215386, 0.0429037944, 0.0490434974, 0.0635481761, 0.0977308040, 0.1781240249", \
                        "0.0389527200, 0.0400360586, 0.0426197544, 0.0487626974, 0.0632572961, 0.0974341640, 0.1778756249", \
                        "0.0395854200, 0.0406707386, 0.0432515544, 0.0493944974, 0.0638970161, 0.0980609240, 0.1785056249");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0860180093;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011791613, 0.0027808430, 0.0065581251, 0.0154661752, 0.0364742321, 0.0860180093");
                    values("1.3438700000, 1.3592000000, 1.3876300000, 1.4367600000, 1.5202100000, 1.6674000000, 1.9457400000", \
                        "1.3487600000, 1.3640700000, 1.3924500000, 1.4415100000, 1.5249000000, 1.6720700000, 1.9504100000", \
                        "1.3609300000, 1.3762100000, 1.4045100000, 1.4534300000, 1.5366900000, 1.6838200000, 1.9621600000", \
                        "1.3904100000, 1.4056300000, 1.4338300000, 1.4826000000, 1.5657300000, 1.7128200000, 1.9911300000", \
                        "1.4587800000, 1.4739800000, 1.5021200000, 1.5508100000, 1.6338600000, 1.7809300000, 2.0592800000", \
                        "1.5957300000, 1.6109200000, 1.6390500000, 1.6877300000, 1.7707700000, 1.9178500000, 2.1962200000", \
                        "1.8159100000, 1.8311000000, 1.8592400000, 1.9079200000, 1.9909600000, 2.1380400000, 2.4164100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011791613, 0.0027808430, 0.0065581251, 0.0154661752, 0.0364742321, 0.0860180093");
                    values("1.5228800000, 1.5400500000, 1.5731600000, 1.6353200000, 1.7566100000, 2.0152700000, 2.6014000000", \
                        "1.5279300000, 1.5451100000, 1.5782100000, 1.6403700000, 1.7616700000, 2.0203300000, 2.6064600000", \
                        "1.5378900000, 1.5550800000, 1.5881800000, 1.6503400000, 1.7716200000, 2.0302500000, 2.6163800000", \
                        "1.5560100000, 1.5732000000, 1.6063100000, 1.6684600000, 1.7897600000, 2.0484100000, 2.6345000000", \
                        "1.5892900000, 1.6064800000, 1.6395800000, 1.7017500000, 1.8230400000, 2.0817000000, 2.6678400000", \
                        "1.6383800000, 1.6555700000, 1.6886800000, 1.7508400000, 1.8721400000, 2.1308000000, 2.7169500000", \
                        "1.7026200000, 1.7198100000, 1.7529200000, 1.8150800000, 1.9363800000, 2.1950500000, 2.7812000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011791613, 0.0027808430, 0.0065581251, 0.0154661752, 0.0364742321, 0.0860180093");
                    values("0.0705423000, 0.0794911000, 0.0968146000, 0.1296620000, 0.1943700000, 0.3275170000, 0.6201510000", \
                        "0.0705486000, 0.0794958000, 0.0968231000, 0.1296670000, 0.1943760000, 0.3275200000, 0.6201520000", \
                        "0.0705492000, 0.0794967000, 0.0968215000, 0.1296720000, 0.1943860000, 0.3275400000, 0.6201580000", \
                        "0.0705499000, 0.0794948000, 0.0968204000, 0.1296730000, 0.1943820000, 0.3275400000, 0.6201870000", \
                        "0.0705496000, 0.0794929000, 0.0968230000, 0.1296740000, 0.1943850000, 0.3275370000, 0.6201770000", \
                        "0.0705504000, 0.0794964000, 0.0968213000, 0.1296730000, 0.1943900000, 0.3275380000, 0.6201880000", \
                        "0.0705604000, 0.0795093000, 0.0968345000, 0.1296830000, 0.1943910000, 0.3275530000, 0.6201930000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011791613, 0.0027808430, 0.0065581251, 0.0154661752, 0.0364742321, 0.0860180093");
                    values("0.0619276000, 0.0760433000, 0.1055700000, 0.1688690000, 0.3144370000, 0.6645010000, 1.4999800000", \
                        "0.0619379000, 0.0760557000, 0.1055800000, 0.1688740000, 0.3144400000, 0.6645060000, 1.4999900000", \
                        "0.0619337000, 0.0760509000, 0.1055800000, 0.1688820000, 0.3144490000, 0.6645130000, 1.4999900000", \
                        "0.0619486000, 0.0760464000, 0.1055830000, 0.1688790000, 0.3144440000, 0.6645130000, 1.5000000000", \
                        "0.0619466000, 0.0760565000, 0.1055830000, 0.1688840000, 0.3144490000, 0.6645150000, 1.4999900000", \
                        "0.0619441000, 0.0760475000, 0.1055800000, 0.1688780000, 0.3144490000, 0.6645160000, 1.4999900000", \
                        "0.0619521000, 0.0760614000, 0.1055880000, 0.1688860000, 0.3144520000, 0.6645160000, 1.5000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
