/*
 * irsmith 0.1.0: predicted Liberty of cell o21ai_1 at coded point [-0.35756247170377065, 0.5464911865642139, -0.9853531441128157, -0.5078080561767111, 0.7104940242325011, -0.45777273139666175]
 * point (physical): dVth P -35.756247 mV, dVth N +54.649119 mV, L ratio P 1.000732343, L ratio N 1.024609597, W ratio P 1.071049402, W ratio N 0.954222727
 * point (coded): (-0.357562472, 0.546491187, -0.985353144, -0.507808056, 0.710494024, -0.457772731)
 * model: model.json sha256 0283a09eb6ac46d0e15212b3061d3a4c5fe7d8e7a0322fd6fbf1e0e440820ab3, fitted by irsmith 0.1.0 (ngspice at fit: ngspice-45 : Circuit level simulation program)
 * fitted from: training set train (145 design points over the cells, each cell its own design) and the nominal run, TRAIN_SEED 0x1b5e7a11d0e00001, LHS_SEED 0x9001c0de5eed0004, DVTH_ENDS_SEED 0x0e4d5eed00000005; cells dlxtp_1 inv_4 mux2i_1 nand2_1 nand3_1 o21ai_1 xnor2_1 (sample all)
 * results fitted from: results/train.json sha256 abababababababababababababababababababababababababababababababab
 * left out (its verdict misses the specification's limit): o21ai_1 leakage when A1&A2&B1: worst error 2.000e-10 A (allowed 6.000e-11 A, ratio 3.333) in leakage_power, predicted 1.0000e-9 against direct 1.2000e-9, at corners point corner-00 (coded -1.0000, -1.0000, 0.0000, 0.0000, 0.0000, 0.0000), over 88 items
 * training design of this cell: C21+F12+L96+V16 (146 runs with the nominal run)
 */
library ("irsmith_o21ai_1_tt_025C_1v80_vtpm35p756247_vtn54p649119_lp1p000732343_ln1p024609597_wp1p071049402_wn0p954222727") {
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
    cell ("o21ai_1") {
        area : 5.0048;
        leakage_power () {
            when : "!A1&!A2&!B1";
            related_pg_pin : "VPWR";
            value : 0.0018;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            related_pg_pin : "VPWR";
            value : 0.018;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            related_pg_pin : "VPWR";
            value : 0.18;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            related_pg_pin : "VPWR";
            value : 1.8;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            related_pg_pin : "VPWR";
            value : 0.0018;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            related_pg_pin : "VPWR";
            value : 0.018;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            related_pg_pin : "VPWR";
            value : 0.18;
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
        pin ("A1") {
            direction : "input";
            capacitance : 0.00235;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0023;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A2&!B1";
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
            internal_power () {
                when : "A2&!B1";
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
            internal_power () {
                when : "A2&B1";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("-0.0036, -0.003636, -0.003672, -0.003708, -0.003744, -0.00378, -0.003816");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("0.0048, 0.004848, 0.004896, 0.004944, 0.004992, 0.00504, 0.005088");
                }
            }
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.00235;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0022;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A1&!B1";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("-0.0039, -0.003939, -0.003978, -0.004017, -0.004056, -0.004095, -0.004134");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("0.0052, 0.005252, 0.005304, 0.005356, 0.005408, 0.00546, 0.005512");
                }
            }
            internal_power () {
                when : "A1&!B1";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("-0.0042, -0.004242, -0.004284, -0.004326, -0.004368, -0.00441, -0.004452");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("0.0056, 0.005656, 0.005712, 0.005768, 0.005824, 0.00588, 0.005936");
                }
            }
            internal_power () {
                when : "A1&B1";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("-0.0045, -0.004545, -0.00459, -0.004635, -0.00468, -0.004725, -0.00477");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("0.006, 0.00606, 0.00612, 0.00618, 0.00624, 0.0063, 0.00636");
                }
            }
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00235;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0021;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!A1&!A2";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("-0.0048, -0.004848, -0.004896, -0.004944, -0.004992, -0.00504, -0.005088");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    values("0.0064, 0.006464, 0.006528, 0.006592, 0.006656, 0.00672, 0.006784");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!A2) | (!B1)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.013;
            internal_power () {
                related_pin : "A1";
                when : "!A2&B1";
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
                related_pin : "A2";
                when : "!A1&B1";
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
            internal_power () {
                related_pin : "B1";
                when : "!A1&A2";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0032, 0.0062, 0.0092, 0.0122, 0.0152, 0.0182, 0.0212", \
                        "0.0052, 0.0082032, 0.0112064, 0.0142096, 0.0172128, 0.020216, 0.0232192", \
                        "0.0072, 0.0102064, 0.0132128, 0.0162192, 0.0192256, 0.022232, 0.0252384", \
                        "0.0092, 0.0122096, 0.0152192, 0.0182288, 0.0212384, 0.024248, 0.0272576", \
                        "0.0112, 0.0142128, 0.0172256, 0.0202384, 0.0232512, 0.026264, 0.0292768", \
                        "0.0132, 0.016216, 0.019232, 0.022248, 0.025264, 0.02828, 0.031296", \
                        "0.0152, 0.0182192, 0.0212384, 0.0242576, 0.0272768, 0.030296, 0.0333152");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("-0.016, -0.019, -0.022, -0.025, -0.028, -0.031, -0.034", \
                        "-0.0155, -0.018516, -0.021532, -0.024548, -0.027564, -0.03058, -0.033596", \
                        "-0.015, -0.018032, -0.021064, -0.024096, -0.027128, -0.03016, -0.033192", \
                        "-0.0145, -0.017548, -0.020596, -0.023644, -0.026692, -0.02974, -0.032788", \
                        "-0.014, -0.017064, -0.020128, -0.023192, -0.026256, -0.02932, -0.032384", \
                        "-0.0135, -0.01658, -0.01966, -0.02274, -0.02582, -0.0289, -0.03198", \
                        "-0.013, -0.016096, -0.019192, -0.022288, -0.025384, -0.02848, -0.031576");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&!A2";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0038, 0.0068, 0.0098, 0.0128, 0.0158, 0.0188, 0.0218", \
                        "0.0058, 0.0088038, 0.0118076, 0.0148114, 0.0178152, 0.020819, 0.0238228", \
                        "0.0078, 0.0108076, 0.0138152, 0.0168228, 0.0198304, 0.022838, 0.0258456", \
                        "0.0098, 0.0128114, 0.0158228, 0.0188342, 0.0218456, 0.024857, 0.0278684", \
                        "0.0118, 0.0148152, 0.0178304, 0.0208456, 0.0238608, 0.026876, 0.0298912", \
                        "0.0138, 0.016819, 0.019838, 0.022857, 0.025876, 0.028895, 0.031914", \
                        "0.0158, 0.0188228, 0.0218456, 0.0248684, 0.0278912, 0.030914, 0.0339368");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("-0.019, -0.022, -0.025, -0.028, -0.031, -0.034, -0.037", \
                        "-0.0185, -0.021519, -0.024538, -0.027557, -0.030576, -0.033595, -0.036614", \
                        "-0.018, -0.021038, -0.024076, -0.027114, -0.030152, -0.03319, -0.036228", \
                        "-0.0175, -0.020557, -0.023614, -0.026671, -0.029728, -0.032785, -0.035842", \
                        "-0.017, -0.020076, -0.023152, -0.026228, -0.029304, -0.03238, -0.035456", \
                        "-0.0165, -0.019595, -0.02269, -0.025785, -0.02888, -0.031975, -0.03507", \
                        "-0.016, -0.019114, -0.022228, -0.025342, -0.028456, -0.03157, -0.034684");
                }
            }
            internal_power () {
                related_pin : "B1";
                when : "A1&A2";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0044, 0.0074, 0.0104, 0.0134, 0.0164, 0.0194, 0.0224", \
                        "0.0064, 0.0094044, 0.0124088, 0.0154132, 0.0184176, 0.021422, 0.0244264", \
                        "0.0084, 0.0114088, 0.0144176, 0.0174264, 0.0204352, 0.023444, 0.0264528", \
                        "0.0104, 0.0134132, 0.0164264, 0.0194396, 0.0224528, 0.025466, 0.0284792", \
                        "0.0124, 0.0154176, 0.0184352, 0.0214528, 0.0244704, 0.027488, 0.0305056", \
                        "0.0144, 0.017422, 0.020444, 0.023466, 0.026488, 0.02951, 0.032532", \
                        "0.0164, 0.0194264, 0.0224528, 0.0254792, 0.0285056, 0.031532, 0.0345584");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("-0.022, -0.025, -0.028, -0.031, -0.034, -0.037, -0.04", \
                        "-0.0215, -0.024522, -0.027544, -0.030566, -0.033588, -0.03661, -0.039632", \
                        "-0.021, -0.024044, -0.027088, -0.030132, -0.033176, -0.03622, -0.039264", \
                        "-0.0205, -0.023566, -0.026632, -0.029698, -0.032764, -0.03583, -0.038896", \
                        "-0.02, -0.023088, -0.026176, -0.029264, -0.032352, -0.03544, -0.038528", \
                        "-0.0195, -0.02261, -0.02572, -0.02883, -0.03194, -0.03505, -0.03816", \
                        "-0.019, -0.022132, -0.025264, -0.028396, -0.031528, -0.03466, -0.037792");
                }
            }
            timing () {
                related_pin : "A1";
                when : "!A2&B1";
                sdf_cond : "A2 == 1'b0 && B1 == 1'b1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.01, 0.04, 0.07, 0.1, 0.13, 0.16, 0.19", \
                        "0.03, 0.06001, 0.09002, 0.12003, 0.15004, 0.18005, 0.21006", \
                        "0.05, 0.08002, 0.11004, 0.14006, 0.17008, 0.2001, 0.23012", \
                        "0.07, 0.10003, 0.13006, 0.16009, 0.19012, 0.22015, 0.25018", \
                        "0.09, 0.12004, 0.15008, 0.18012, 0.21016, 0.2402, 0.27024", \
                        "0.11, 0.14005, 0.1701, 0.20015, 0.2302, 0.26025, 0.2903", \
                        "0.13, 0.16006, 0.19012, 0.22018, 0.25024, 0.2803, 0.31036");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.008, 0.033, 0.058, 0.083, 0.108, 0.133, 0.158", \
                        "0.023, 0.048008, 0.073016, 0.098024, 0.123032, 0.14804, 0.173048", \
                        "0.038, 0.063016, 0.088032, 0.113048, 0.138064, 0.16308, 0.188096", \
                        "0.053, 0.078024, 0.103048, 0.128072, 0.153096, 0.17812, 0.203144", \
                        "0.068, 0.093032, 0.118064, 0.143096, 0.168128, 0.19316, 0.218192", \
                        "0.083, 0.10804, 0.13308, 0.15812, 0.18316, 0.2082, 0.23324", \
                        "0.098, 0.123048, 0.148096, 0.173144, 0.198192, 0.22324, 0.248288");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.006, 0.046, 0.086, 0.126, 0.166, 0.206, 0.246", \
                        "0.016, 0.056006, 0.096012, 0.136018, 0.176024, 0.21603, 0.256036", \
                        "0.026, 0.066012, 0.106024, 0.146036, 0.186048, 0.22606, 0.266072", \
                        "0.036, 0.076018, 0.116036, 0.156054, 0.196072, 0.23609, 0.276108", \
                        "0.046, 0.086024, 0.126048, 0.166072, 0.206096, 0.24612, 0.286144", \
                        "0.056, 0.09603, 0.13606, 0.17609, 0.21612, 0.25615, 0.29618", \
                        "0.066, 0.106036, 0.146072, 0.186108, 0.226144, 0.26618, 0.306216");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.005, 0.04, 0.075, 0.11, 0.145, 0.18, 0.215", \
                        "0.014, 0.049005, 0.08401, 0.119015, 0.15402, 0.189025, 0.22403", \
                        "0.023, 0.05801, 0.09302, 0.12803, 0.16304, 0.19805, 0.23306", \
                        "0.032, 0.067015, 0.10203, 0.137045, 0.17206, 0.207075, 0.24209", \
                        "0.041, 0.07602, 0.11104, 0.14606, 0.18108, 0.2161, 0.25112", \
                        "0.05, 0.085025, 0.12005, 0.155075, 0.1901, 0.225125, 0.26015", \
                        "0.059, 0.09403, 0.12906, 0.16409, 0.19912, 0.23415, 0.26918");
                }
            }
            timing () {
                related_pin : "A2";
                when : "!A1&B1";
                sdf_cond : "A1 == 1'b0 && B1 == 1'b1";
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
            timing () {
                related_pin : "B1";
                when : "!A1&A2";
                sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.016, 0.046, 0.076, 0.106, 0.136, 0.166, 0.196", \
                        "0.036, 0.066016, 0.096032, 0.126048, 0.156064, 0.18608, 0.216096", \
                        "0.056, 0.086032, 0.116064, 0.146096, 0.176128, 0.20616, 0.236192", \
                        "0.076, 0.106048, 0.136096, 0.166144, 0.196192, 0.22624, 0.256288", \
                        "0.096, 0.126064, 0.156128, 0.186192, 0.216256, 0.24632, 0.276384", \
                        "0.116, 0.14608, 0.17616, 0.20624, 0.23632, 0.2664, 0.29648", \
                        "0.136, 0.166096, 0.196192, 0.226288, 0.256384, 0.28648, 0.316576");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0128, 0.0378, 0.0628, 0.0878, 0.1128, 0.1378, 0.1628", \
                        "0.0278, 0.0528128, 0.0778256, 0.1028384, 0.1278512, 0.152864, 0.1778768", \
                        "0.0428, 0.0678256, 0.0928512, 0.1178768, 0.1429024, 0.167928, 0.1929536", \
                        "0.0578, 0.0828384, 0.1078768, 0.1329152, 0.1579536, 0.182992, 0.2080304", \
                        "0.0728, 0.0978512, 0.1229024, 0.1479536, 0.1730048, 0.198056, 0.2231072", \
                        "0.0878, 0.112864, 0.137928, 0.162992, 0.188056, 0.21312, 0.238184", \
                        "0.1028, 0.1278768, 0.1529536, 0.1780304, 0.2031072, 0.228184, 0.2532608");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0096, 0.0496, 0.0896, 0.1296, 0.1696, 0.2096, 0.2496", \
                        "0.0196, 0.0596096, 0.0996192, 0.1396288, 0.1796384, 0.219648, 0.2596576", \
                        "0.0296, 0.0696192, 0.1096384, 0.1496576, 0.1896768, 0.229696, 0.2697152", \
                        "0.0396, 0.0796288, 0.1196576, 0.1596864, 0.1997152, 0.239744, 0.2797728", \
                        "0.0496, 0.0896384, 0.1296768, 0.1697152, 0.2097536, 0.249792, 0.2898304", \
                        "0.0596, 0.099648, 0.139696, 0.179744, 0.219792, 0.25984, 0.299888", \
                        "0.0696, 0.1096576, 0.1497152, 0.1897728, 0.2298304, 0.269888, 0.3099456");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.008, 0.043, 0.078, 0.113, 0.148, 0.183, 0.218", \
                        "0.017, 0.052008, 0.087016, 0.122024, 0.157032, 0.19204, 0.227048", \
                        "0.026, 0.061016, 0.096032, 0.131048, 0.166064, 0.20108, 0.236096", \
                        "0.035, 0.070024, 0.105048, 0.140072, 0.175096, 0.21012, 0.245144", \
                        "0.044, 0.079032, 0.114064, 0.149096, 0.184128, 0.21916, 0.254192", \
                        "0.053, 0.08804, 0.12308, 0.15812, 0.19316, 0.2282, 0.26324", \
                        "0.062, 0.097048, 0.132096, 0.167144, 0.202192, 0.23724, 0.272288");
                }
            }
            timing () {
                related_pin : "B1";
                when : "A1&!A2";
                sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.019, 0.049, 0.079, 0.109, 0.139, 0.169, 0.199", \
                        "0.039, 0.069019, 0.099038, 0.129057, 0.159076, 0.189095, 0.219114", \
                        "0.059, 0.089038, 0.119076, 0.149114, 0.179152, 0.20919, 0.239228", \
                        "0.079, 0.109057, 0.139114, 0.169171, 0.199228, 0.229285, 0.259342", \
                        "0.099, 0.129076, 0.159152, 0.189228, 0.219304, 0.24938, 0.279456", \
                        "0.119, 0.149095, 0.17919, 0.209285, 0.23938, 0.269475, 0.29957", \
                        "0.139, 0.169114, 0.199228, 0.229342, 0.259456, 0.28957, 0.319684");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0152, 0.0402, 0.0652, 0.0902, 0.1152, 0.1402, 0.1652", \
                        "0.0302, 0.0552152, 0.0802304, 0.1052456, 0.1302608, 0.155276, 0.1802912", \
                        "0.0452, 0.0702304, 0.0952608, 0.1202912, 0.1453216, 0.170352, 0.1953824", \
                        "0.0602, 0.0852456, 0.1102912, 0.1353368, 0.1603824, 0.185428, 0.2104736", \
                        "0.0752, 0.1002608, 0.1253216, 0.1503824, 0.1754432, 0.200504, 0.2255648", \
                        "0.0902, 0.115276, 0.140352, 0.165428, 0.190504, 0.21558, 0.240656", \
                        "0.1052, 0.1302912, 0.1553824, 0.1804736, 0.2055648, 0.230656, 0.2557472");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0114, 0.0514, 0.0914, 0.1314, 0.1714, 0.2114, 0.2514", \
                        "0.0214, 0.0614114, 0.1014228, 0.1414342, 0.1814456, 0.221457, 0.2614684", \
                        "0.0314, 0.0714228, 0.1114456, 0.1514684, 0.1914912, 0.231514, 0.2715368", \
                        "0.0414, 0.0814342, 0.1214684, 0.1615026, 0.2015368, 0.241571, 0.2816052", \
                        "0.0514, 0.0914456, 0.1314912, 0.1715368, 0.2115824, 0.251628, 0.2916736", \
                        "0.0614, 0.101457, 0.141514, 0.181571, 0.221628, 0.261685, 0.301742", \
                        "0.0714, 0.1114684, 0.1515368, 0.1916052, 0.2316736, 0.271742, 0.3118104");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0095, 0.0445, 0.0795, 0.1145, 0.1495, 0.1845, 0.2195", \
                        "0.0185, 0.0535095, 0.088519, 0.1235285, 0.158538, 0.1935475, 0.228557", \
                        "0.0275, 0.062519, 0.097538, 0.132557, 0.167576, 0.202595, 0.237614", \
                        "0.0365, 0.0715285, 0.106557, 0.1415855, 0.176614, 0.2116425, 0.246671", \
                        "0.0455, 0.080538, 0.115576, 0.150614, 0.185652, 0.22069, 0.255728", \
                        "0.0545, 0.0895475, 0.124595, 0.1596425, 0.19469, 0.2297375, 0.264785", \
                        "0.0635, 0.098557, 0.133614, 0.168671, 0.203728, 0.238785, 0.273842");
                }
            }
            timing () {
                related_pin : "B1";
                when : "A1&A2";
                sdf_cond : "A1 == 1'b1 && A2 == 1'b1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.022, 0.052, 0.082, 0.112, 0.142, 0.172, 0.202", \
                        "0.042, 0.072022, 0.102044, 0.132066, 0.162088, 0.19211, 0.222132", \
                        "0.062, 0.092044, 0.122088, 0.152132, 0.182176, 0.21222, 0.242264", \
                        "0.082, 0.112066, 0.142132, 0.172198, 0.202264, 0.23233, 0.262396", \
                        "0.102, 0.132088, 0.162176, 0.192264, 0.222352, 0.25244, 0.282528", \
                        "0.122, 0.15211, 0.18222, 0.21233, 0.24244, 0.27255, 0.30266", \
                        "0.142, 0.172132, 0.202264, 0.232396, 0.262528, 0.29266, 0.322792");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0176, 0.0426, 0.0676, 0.0926, 0.1176, 0.1426, 0.1676", \
                        "0.0326, 0.0576176, 0.0826352, 0.1076528, 0.1326704, 0.157688, 0.1827056", \
                        "0.0476, 0.0726352, 0.0976704, 0.1227056, 0.1477408, 0.172776, 0.1978112", \
                        "0.0626, 0.0876528, 0.1127056, 0.1377584, 0.1628112, 0.187864, 0.2129168", \
                        "0.0776, 0.1026704, 0.1277408, 0.1528112, 0.1778816, 0.202952, 0.2280224", \
                        "0.0926, 0.117688, 0.142776, 0.167864, 0.192952, 0.21804, 0.243128", \
                        "0.1076, 0.1327056, 0.1578112, 0.1829168, 0.2080224, 0.233128, 0.2582336");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.0132, 0.0532, 0.0932, 0.1332, 0.1732, 0.2132, 0.2532", \
                        "0.0232, 0.0632132, 0.1032264, 0.1432396, 0.1832528, 0.223266, 0.2632792", \
                        "0.0332, 0.0732264, 0.1132528, 0.1532792, 0.1933056, 0.233332, 0.2733584", \
                        "0.0432, 0.0832396, 0.1232792, 0.1633188, 0.2033584, 0.243398, 0.2834376", \
                        "0.0532, 0.0932528, 0.1333056, 0.1733584, 0.2134112, 0.253464, 0.2935168", \
                        "0.0632, 0.103266, 0.143332, 0.183398, 0.223464, 0.26353, 0.303596", \
                        "0.0732, 0.1132792, 0.1533584, 0.1934376, 0.2335168, 0.273596, 0.3136752");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                    index_2("0.001, 0.003, 0.005, 0.007, 0.009, 0.011, 0.013");
                    values("0.011, 0.046, 0.081, 0.116, 0.151, 0.186, 0.221", \
                        "0.02, 0.055011, 0.090022, 0.125033, 0.160044, 0.195055, 0.230066", \
                        "0.029, 0.064022, 0.099044, 0.134066, 0.169088, 0.20411, 0.239132", \
                        "0.038, 0.073033, 0.108066, 0.143099, 0.178132, 0.213165, 0.248198", \
                        "0.047, 0.082044, 0.117088, 0.152132, 0.187176, 0.22222, 0.257264", \
                        "0.056, 0.091055, 0.12611, 0.161165, 0.19622, 0.231275, 0.26633", \
                        "0.065, 0.100066, 0.135132, 0.170198, 0.205264, 0.24033, 0.275396");
                }
            }
        }
    }
}
