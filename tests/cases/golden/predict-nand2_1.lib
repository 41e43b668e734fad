/*
 * irsmith 0.1.0: predicted Liberty of cell nand2_1 at coded point [-0.35756247170377065, 0.5464911865642139, -0.9853531441128157, -0.5078080561767111, 0.7104940242325011, -0.45777273139666175]
 * point (physical): dVth P -35.756247 mV, dVth N +54.649119 mV, L ratio P 1.000732343, L ratio N 1.024609597, W ratio P 1.071049402, W ratio N 0.954222727
 * point (coded): (-0.357562472, 0.546491187, -0.985353144, -0.507808056, 0.710494024, -0.457772731)
 * model: model.json sha256 0283a09eb6ac46d0e15212b3061d3a4c5fe7d8e7a0322fd6fbf1e0e440820ab3, fitted by irsmith 0.1.0 (ngspice at fit: ngspice-45 : Circuit level simulation program)
 * fitted from: training set train (145 design points over the cells, each cell its own design) and the nominal run, TRAIN_SEED 0x1b5e7a11d0e00001, LHS_SEED 0x9001c0de5eed0004, DVTH_ENDS_SEED 0x0e4d5eed00000005; cells dlxtp_1 inv_4 mux2i_1 nand2_1 nand3_1 o21ai_1 xnor2_1 (sample all)
 * results fitted from: results/train.json sha256 abababababababababababababababababababababababababababababababab
 * left out (its verdict misses the specification's limit): nand2_1 arc A when B timing: worst error 2.302e-11 s (allowed 1.266e-11 s, ratio 1.818) in cell_rise (5,4) at slew 0.0600 ns, load 9.0000 fF, predicted 2.3020e-10 against direct 2.5322e-10, at corners point corner-00 (coded -1.0000, -1.0000, 0.0000, 0.0000, 0.0000, 0.0000), over 17336 items
 * training design of this cell: C21+F12+L96+V16 (146 runs with the nominal run)
 */
library ("irsmith_nand2_1_tt_025C_1v80_vtpm35p756247_vtn54p649119_lp1p000732343_ln1p024609597_wp1p071049402_wn0p954222727") {
    technology(cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    switching_power_split_model : "true";
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    lu_table_template ("del_1_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : input_transition_time;
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("nand2_1") {
        area : 3.7536;
        cell_leakage_power : 0.49995;
        leakage_power () {
            when : "!A&!B";
            related_pg_pin : "VPWR";
            value : 0.0018;
        }
        leakage_power () {
            when : "!A&B";
            related_pg_pin : "VPWR";
            value : 0.018;
        }
        leakage_power () {
            when : "A&!B";
            related_pg_pin : "VPWR";
            value : 0.18;
        }
        leakage_power () {
            when : "A&B";
            related_pg_pin : "VPWR";
            value : 1.8;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00235;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0023;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!B";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("-0.003, -0.00303, -0.00306, -0.00309, -0.00312, -0.00315, -0.00318");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("0.004, 0.00404, 0.00408, 0.00412, 0.00416, 0.0042, 0.00424");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00235;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0022;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("-0.0033, -0.003333, -0.003366, -0.003399, -0.003432, -0.003465, -0.003498");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("0.0044, 0.004444, 0.004488, 0.004532, 0.004576, 0.00462, 0.004664");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.013;
            internal_power () {
                related_pin : "A";
                when : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.002, 0.005, 0.008, 0.011, 0.014, 0.017, 0.02", \
                        "0.004, 0.007002, 0.010004, 0.013006, 0.016008, 0.01901, 0.022012", \
                        "0.006, 0.009004, 0.012008, 0.015012, 0.018016, 0.02102, 0.024024", \
                        "0.008, 0.011006, 0.014012, 0.017018, 0.020024, 0.02303, 0.026036", \
                        "0.01, 0.013008, 0.016016, 0.019024, 0.022032, 0.02504, 0.028048", \
                        "0.012, 0.01501, 0.01802, 0.02103, 0.02404, 0.02705, 0.03006", \
                        "0.014, 0.017012, 0.020024, 0.023036, 0.026048, 0.02906, 0.032072");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("-0.01, -0.013, -0.016, -0.019, -0.022, -0.025, -0.028", \
                        "-0.0095, -0.01251, -0.01552, -0.01853, -0.02154, -0.02455, -0.02756", \
                        "-0.009, -0.01202, -0.01504, -0.01806, -0.02108, -0.0241, -0.02712", \
                        "-0.0085, -0.01153, -0.01456, -0.01759, -0.02062, -0.02365, -0.02668", \
                        "-0.008, -0.01104, -0.01408, -0.01712, -0.02016, -0.0232, -0.02624", \
                        "-0.0075, -0.01055, -0.0136, -0.01665, -0.0197, -0.02275, -0.0258", \
                        "-0.007, -0.01006, -0.01312, -0.01618, -0.01924, -0.0223, -0.02536");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0026, 0.0056, 0.0086, 0.0116, 0.0146, 0.0176, 0.0206", \
                        "0.0046, 0.0076026, 0.0106052, 0.0136078, 0.0166104, 0.019613, 0.0226156", \
                        "0.0066, 0.0096052, 0.0126104, 0.0156156, 0.0186208, 0.021626, 0.0246312", \
                        "0.0086, 0.0116078, 0.0146156, 0.0176234, 0.0206312, 0.023639, 0.0266468", \
                        "0.0106, 0.0136104, 0.0166208, 0.0196312, 0.0226416, 0.025652, 0.0286624", \
                        "0.0126, 0.015613, 0.018626, 0.021639, 0.024652, 0.027665, 0.030678", \
                        "0.0146, 0.0176156, 0.0206312, 0.0236468, 0.0266624, 0.029678, 0.0326936");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("-0.013, -0.016, -0.019, -0.022, -0.025, -0.028, -0.031", \
                        "-0.0125, -0.015513, -0.018526, -0.021539, -0.024552, -0.027565, -0.030578", \
                        "-0.012, -0.015026, -0.018052, -0.021078, -0.024104, -0.02713, -0.030156", \
                        "-0.0115, -0.014539, -0.017578, -0.020617, -0.023656, -0.026695, -0.029734", \
                        "-0.011, -0.014052, -0.017104, -0.020156, -0.023208, -0.02626, -0.029312", \
                        "-0.0105, -0.013565, -0.01663, -0.019695, -0.02276, -0.025825, -0.02889", \
                        "-0.01, -0.013078, -0.016156, -0.019234, -0.022312, -0.02539, -0.028468");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A == 1'b1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.013, 0.043, 0.073, 0.103, 0.133, 0.163, 0.193", \
                        "0.033, 0.063013, 0.093026, 0.123039, 0.153052, 0.183065, 0.213078", \
                        "0.053, 0.083026, 0.113052, 0.143078, 0.173104, 0.20313, 0.233156", \
                        "0.073, 0.103039, 0.133078, 0.163117, 0.193156, 0.223195, 0.253234", \
                        "0.093, 0.123052, 0.153104, 0.183156, 0.213208, 0.24326, 0.273312", \
                        "0.113, 0.143065, 0.17313, 0.203195, 0.23326, 0.263325, 0.29339", \
                        "0.133, 0.163078, 0.193156, 0.223234, 0.253312, 0.28339, 0.313468");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0104, 0.0354, 0.0604, 0.0854, 0.1104, 0.1354, 0.1604", \
                        "0.0254, 0.0504104, 0.0754208, 0.1004312, 0.1254416, 0.150452, 0.1754624", \
                        "0.0404, 0.0654208, 0.0904416, 0.1154624, 0.1404832, 0.165504, 0.1905248", \
                        "0.0554, 0.0804312, 0.1054624, 0.1304936, 0.1555248, 0.180556, 0.2055872", \
                        "0.0704, 0.0954416, 0.1204832, 0.1455248, 0.1705664, 0.195608, 0.2206496", \
                        "0.0854, 0.110452, 0.135504, 0.160556, 0.185608, 0.21066, 0.235712", \
                        "0.1004, 0.1254624, 0.1505248, 0.1755872, 0.2006496, 0.225712, 0.2507744");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0078, 0.0478, 0.0878, 0.1278, 0.1678, 0.2078, 0.2478", \
                        "0.0178, 0.0578078, 0.0978156, 0.1378234, 0.1778312, 0.217839, 0.2578468", \
                        "0.0278, 0.0678156, 0.1078312, 0.1478468, 0.1878624, 0.227878, 0.2678936", \
                        "0.0378, 0.0778234, 0.1178468, 0.1578702, 0.1978936, 0.237917, 0.2779404", \
                        "0.0478, 0.0878312, 0.1278624, 0.1678936, 0.2079248, 0.247956, 0.2879872", \
                        "0.0578, 0.097839, 0.137878, 0.177917, 0.217956, 0.257995, 0.298034", \
                        "0.0678, 0.1078468, 0.1478936, 0.1879404, 0.2279872, 0.268034, 0.3080808");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0065, 0.0415, 0.0765, 0.1115, 0.1465, 0.1815, 0.2165", \
                        "0.0155, 0.0505065, 0.085513, 0.1205195, 0.155526, 0.1905325, 0.225539", \
                        "0.0245, 0.059513, 0.094526, 0.129539, 0.164552, 0.199565, 0.234578", \
                        "0.0335, 0.0685195, 0.103539, 0.1385585, 0.173578, 0.2085975, 0.243617", \
                        "0.0425, 0.077526, 0.112552, 0.147578, 0.182604, 0.21763, 0.252656", \
                        "0.0515, 0.0865325, 0.121565, 0.1565975, 0.19163, 0.2266625, 0.261695", \
                        "0.0605, 0.095539, 0.130578, 0.165617, 0.200656, 0.235695, 0.270734");
                }
            }
        }
    }
}
