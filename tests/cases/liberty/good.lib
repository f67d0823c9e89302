library ("trecs__tt_025C_1v80") {
    /* Each delay and slew entry reads as arc, table, row and column: 0.1243 is
       arc 1 (trecs_inv_1 A to Y), table 2 (cell_fall), row 4, column 3. Arcs 2,
       3 and 4 are A, B and C to Y of trecs_maj3i_1, and tables 1 to 4 are
       cell_rise, cell_fall, rise_transition and fall_transition. */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("trecs_inv_1") {
        area : 3.7536;
        cell_footprint : "trecs_inv";
        cell_leakage_power : 0.0012;
        leakage_power () { value : 0.0008; when : "!A"; }
        leakage_power () { value : 0.0016; when : "A"; }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0012;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("0.0021, 0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("-0.0021, -0.0022, -0.0023, -0.0024, -0.0025, -0.0026, -0.0027");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                fall_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
            }
            max_capacitance : 0.1556496;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.1211000, 0.1212000, 0.1213000, 0.1214000, 0.1215000, 0.1216000, 0.1217000", \
                        "0.1221000, 0.1222000, 0.1223000, 0.1224000, 0.1225000, 0.1226000, 0.1227000", \
                        "0.1231000, 0.1232000, 0.1233000, 0.1234000, 0.1235000, 0.1236000, 0.1237000", \
                        "0.1241000, 0.1242000, 0.1243000, 0.1244000, 0.1245000, 0.1246000, 0.1247000", \
                        "0.1251000, 0.1252000, 0.1253000, 0.1254000, 0.1255000, 0.1256000, 0.1257000", \
                        "0.1261000, 0.1262000, 0.1263000, 0.1264000, 0.1265000, 0.1266000, 0.1267000", \
                        "0.1271000, 0.1272000, 0.1273000, 0.1274000, 0.1275000, 0.1276000, 0.1277000");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.1111000, 0.1112000, 0.1113000, 0.1114000, 0.1115000, 0.1116000, 0.1117000", \
                        "0.1121000, 0.1122000, 0.1123000, 0.1124000, 0.1125000, 0.1126000, 0.1127000", \
                        "0.1131000, 0.1132000, 0.1133000, 0.1134000, 0.1135000, 0.1136000, 0.1137000", \
                        "0.1141000, 0.1142000, 0.1143000, 0.1144000, 0.1145000, 0.1146000, 0.1147000", \
                        "0.1151000, 0.1152000, 0.1153000, 0.1154000, 0.1155000, 0.1156000, 0.1157000", \
                        "0.1161000, 0.1162000, 0.1163000, 0.1164000, 0.1165000, 0.1166000, 0.1167000", \
                        "0.1171000, 0.1172000, 0.1173000, 0.1174000, 0.1175000, 0.1176000, 0.1177000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.1411000, 0.1412000, 0.1413000, 0.1414000, 0.1415000, 0.1416000, 0.1417000", \
                        "0.1421000, 0.1422000, 0.1423000, 0.1424000, 0.1425000, 0.1426000, 0.1427000", \
                        "0.1431000, 0.1432000, 0.1433000, 0.1434000, 0.1435000, 0.1436000, 0.1437000", \
                        "0.1441000, 0.1442000, 0.1443000, 0.1444000, 0.1445000, 0.1446000, 0.1447000", \
                        "0.1451000, 0.1452000, 0.1453000, 0.1454000, 0.1455000, 0.1456000, 0.1457000", \
                        "0.1461000, 0.1462000, 0.1463000, 0.1464000, 0.1465000, 0.1466000, 0.1467000", \
                        "0.1471000, 0.1472000, 0.1473000, 0.1474000, 0.1475000, 0.1476000, 0.1477000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.1311000, 0.1312000, 0.1313000, 0.1314000, 0.1315000, 0.1316000, 0.1317000", \
                        "0.1321000, 0.1322000, 0.1323000, 0.1324000, 0.1325000, 0.1326000, 0.1327000", \
                        "0.1331000, 0.1332000, 0.1333000, 0.1334000, 0.1335000, 0.1336000, 0.1337000", \
                        "0.1341000, 0.1342000, 0.1343000, 0.1344000, 0.1345000, 0.1346000, 0.1347000", \
                        "0.1351000, 0.1352000, 0.1353000, 0.1354000, 0.1355000, 0.1356000, 0.1357000", \
                        "0.1361000, 0.1362000, 0.1363000, 0.1364000, 0.1365000, 0.1366000, 0.1367000", \
                        "0.1371000, 0.1372000, 0.1373000, 0.1374000, 0.1375000, 0.1376000, 0.1377000");
                }
            }
        }
    }

    cell ("trecs_maj3i_1") {
        area : 8.7584;
        cell_footprint : "trecs_maj3i";
        cell_leakage_power : 0.0021;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0024;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("0.0021, 0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("-0.0021, -0.0022, -0.0023, -0.0024, -0.0025, -0.0026, -0.0027");
                }
            }
        }
        pin ("B") {
            capacitance : 0.0025;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("0.0021, 0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("-0.0021, -0.0022, -0.0023, -0.0024, -0.0025, -0.0026, -0.0027");
                }
            }
        }
        pin ("C") {
            capacitance : 0.0026;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("0.0021, 0.0022, 0.0023, 0.0024, 0.0025, 0.0026, 0.0027");
                }
                rise_power ("power_inputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    values ("-0.0021, -0.0022, -0.0023, -0.0024, -0.0025, -0.0026, -0.0027");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A&B) | (A&C) | (B&C))";
            internal_power () {
                related_pin : "A";
                fall_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
            }
            internal_power () {
                related_pin : "C";
                fall_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045, 0.0046, 0.0047");
                }
            }
            max_capacitance : 0.1556496;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.2211000, 0.2212000, 0.2213000, 0.2214000, 0.2215000, 0.2216000, 0.2217000", \
                        "0.2221000, 0.2222000, 0.2223000, 0.2224000, 0.2225000, 0.2226000, 0.2227000", \
                        "0.2231000, 0.2232000, 0.2233000, 0.2234000, 0.2235000, 0.2236000, 0.2237000", \
                        "0.2241000, 0.2242000, 0.2243000, 0.2244000, 0.2245000, 0.2246000, 0.2247000", \
                        "0.2251000, 0.2252000, 0.2253000, 0.2254000, 0.2255000, 0.2256000, 0.2257000", \
                        "0.2261000, 0.2262000, 0.2263000, 0.2264000, 0.2265000, 0.2266000, 0.2267000", \
                        "0.2271000, 0.2272000, 0.2273000, 0.2274000, 0.2275000, 0.2276000, 0.2277000");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.2111000, 0.2112000, 0.2113000, 0.2114000, 0.2115000, 0.2116000, 0.2117000", \
                        "0.2121000, 0.2122000, 0.2123000, 0.2124000, 0.2125000, 0.2126000, 0.2127000", \
                        "0.2131000, 0.2132000, 0.2133000, 0.2134000, 0.2135000, 0.2136000, 0.2137000", \
                        "0.2141000, 0.2142000, 0.2143000, 0.2144000, 0.2145000, 0.2146000, 0.2147000", \
                        "0.2151000, 0.2152000, 0.2153000, 0.2154000, 0.2155000, 0.2156000, 0.2157000", \
                        "0.2161000, 0.2162000, 0.2163000, 0.2164000, 0.2165000, 0.2166000, 0.2167000", \
                        "0.2171000, 0.2172000, 0.2173000, 0.2174000, 0.2175000, 0.2176000, 0.2177000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.2411000, 0.2412000, 0.2413000, 0.2414000, 0.2415000, 0.2416000, 0.2417000", \
                        "0.2421000, 0.2422000, 0.2423000, 0.2424000, 0.2425000, 0.2426000, 0.2427000", \
                        "0.2431000, 0.2432000, 0.2433000, 0.2434000, 0.2435000, 0.2436000, 0.2437000", \
                        "0.2441000, 0.2442000, 0.2443000, 0.2444000, 0.2445000, 0.2446000, 0.2447000", \
                        "0.2451000, 0.2452000, 0.2453000, 0.2454000, 0.2455000, 0.2456000, 0.2457000", \
                        "0.2461000, 0.2462000, 0.2463000, 0.2464000, 0.2465000, 0.2466000, 0.2467000", \
                        "0.2471000, 0.2472000, 0.2473000, 0.2474000, 0.2475000, 0.2476000, 0.2477000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.2311000, 0.2312000, 0.2313000, 0.2314000, 0.2315000, 0.2316000, 0.2317000", \
                        "0.2321000, 0.2322000, 0.2323000, 0.2324000, 0.2325000, 0.2326000, 0.2327000", \
                        "0.2331000, 0.2332000, 0.2333000, 0.2334000, 0.2335000, 0.2336000, 0.2337000", \
                        "0.2341000, 0.2342000, 0.2343000, 0.2344000, 0.2345000, 0.2346000, 0.2347000", \
                        "0.2351000, 0.2352000, 0.2353000, 0.2354000, 0.2355000, 0.2356000, 0.2357000", \
                        "0.2361000, 0.2362000, 0.2363000, 0.2364000, 0.2365000, 0.2366000, 0.2367000", \
                        "0.2371000, 0.2372000, 0.2373000, 0.2374000, 0.2375000, 0.2376000, 0.2377000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.3211000, 0.3212000, 0.3213000, 0.3214000, 0.3215000, 0.3216000, 0.3217000", \
                        "0.3221000, 0.3222000, 0.3223000, 0.3224000, 0.3225000, 0.3226000, 0.3227000", \
                        "0.3231000, 0.3232000, 0.3233000, 0.3234000, 0.3235000, 0.3236000, 0.3237000", \
                        "0.3241000, 0.3242000, 0.3243000, 0.3244000, 0.3245000, 0.3246000, 0.3247000", \
                        "0.3251000, 0.3252000, 0.3253000, 0.3254000, 0.3255000, 0.3256000, 0.3257000", \
                        "0.3261000, 0.3262000, 0.3263000, 0.3264000, 0.3265000, 0.3266000, 0.3267000", \
                        "0.3271000, 0.3272000, 0.3273000, 0.3274000, 0.3275000, 0.3276000, 0.3277000");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.3111000, 0.3112000, 0.3113000, 0.3114000, 0.3115000, 0.3116000, 0.3117000", \
                        "0.3121000, 0.3122000, 0.3123000, 0.3124000, 0.3125000, 0.3126000, 0.3127000", \
                        "0.3131000, 0.3132000, 0.3133000, 0.3134000, 0.3135000, 0.3136000, 0.3137000", \
                        "0.3141000, 0.3142000, 0.3143000, 0.3144000, 0.3145000, 0.3146000, 0.3147000", \
                        "0.3151000, 0.3152000, 0.3153000, 0.3154000, 0.3155000, 0.3156000, 0.3157000", \
                        "0.3161000, 0.3162000, 0.3163000, 0.3164000, 0.3165000, 0.3166000, 0.3167000", \
                        "0.3171000, 0.3172000, 0.3173000, 0.3174000, 0.3175000, 0.3176000, 0.3177000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.3411000, 0.3412000, 0.3413000, 0.3414000, 0.3415000, 0.3416000, 0.3417000", \
                        "0.3421000, 0.3422000, 0.3423000, 0.3424000, 0.3425000, 0.3426000, 0.3427000", \
                        "0.3431000, 0.3432000, 0.3433000, 0.3434000, 0.3435000, 0.3436000, 0.3437000", \
                        "0.3441000, 0.3442000, 0.3443000, 0.3444000, 0.3445000, 0.3446000, 0.3447000", \
                        "0.3451000, 0.3452000, 0.3453000, 0.3454000, 0.3455000, 0.3456000, 0.3457000", \
                        "0.3461000, 0.3462000, 0.3463000, 0.3464000, 0.3465000, 0.3466000, 0.3467000", \
                        "0.3471000, 0.3472000, 0.3473000, 0.3474000, 0.3475000, 0.3476000, 0.3477000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.3311000, 0.3312000, 0.3313000, 0.3314000, 0.3315000, 0.3316000, 0.3317000", \
                        "0.3321000, 0.3322000, 0.3323000, 0.3324000, 0.3325000, 0.3326000, 0.3327000", \
                        "0.3331000, 0.3332000, 0.3333000, 0.3334000, 0.3335000, 0.3336000, 0.3337000", \
                        "0.3341000, 0.3342000, 0.3343000, 0.3344000, 0.3345000, 0.3346000, 0.3347000", \
                        "0.3351000, 0.3352000, 0.3353000, 0.3354000, 0.3355000, 0.3356000, 0.3357000", \
                        "0.3361000, 0.3362000, 0.3363000, 0.3364000, 0.3365000, 0.3366000, 0.3367000", \
                        "0.3371000, 0.3372000, 0.3373000, 0.3374000, 0.3375000, 0.3376000, 0.3377000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.4211000, 0.4212000, 0.4213000, 0.4214000, 0.4215000, 0.4216000, 0.4217000", \
                        "0.4221000, 0.4222000, 0.4223000, 0.4224000, 0.4225000, 0.4226000, 0.4227000", \
                        "0.4231000, 0.4232000, 0.4233000, 0.4234000, 0.4235000, 0.4236000, 0.4237000", \
                        "0.4241000, 0.4242000, 0.4243000, 0.4244000, 0.4245000, 0.4246000, 0.4247000", \
                        "0.4251000, 0.4252000, 0.4253000, 0.4254000, 0.4255000, 0.4256000, 0.4257000", \
                        "0.4261000, 0.4262000, 0.4263000, 0.4264000, 0.4265000, 0.4266000, 0.4267000", \
                        "0.4271000, 0.4272000, 0.4273000, 0.4274000, 0.4275000, 0.4276000, 0.4277000");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.4111000, 0.4112000, 0.4113000, 0.4114000, 0.4115000, 0.4116000, 0.4117000", \
                        "0.4121000, 0.4122000, 0.4123000, 0.4124000, 0.4125000, 0.4126000, 0.4127000", \
                        "0.4131000, 0.4132000, 0.4133000, 0.4134000, 0.4135000, 0.4136000, 0.4137000", \
                        "0.4141000, 0.4142000, 0.4143000, 0.4144000, 0.4145000, 0.4146000, 0.4147000", \
                        "0.4151000, 0.4152000, 0.4153000, 0.4154000, 0.4155000, 0.4156000, 0.4157000", \
                        "0.4161000, 0.4162000, 0.4163000, 0.4164000, 0.4165000, 0.4166000, 0.4167000", \
                        "0.4171000, 0.4172000, 0.4173000, 0.4174000, 0.4175000, 0.4176000, 0.4177000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.4411000, 0.4412000, 0.4413000, 0.4414000, 0.4415000, 0.4416000, 0.4417000", \
                        "0.4421000, 0.4422000, 0.4423000, 0.4424000, 0.4425000, 0.4426000, 0.4427000", \
                        "0.4431000, 0.4432000, 0.4433000, 0.4434000, 0.4435000, 0.4436000, 0.4437000", \
                        "0.4441000, 0.4442000, 0.4443000, 0.4444000, 0.4445000, 0.4446000, 0.4447000", \
                        "0.4451000, 0.4452000, 0.4453000, 0.4454000, 0.4455000, 0.4456000, 0.4457000", \
                        "0.4461000, 0.4462000, 0.4463000, 0.4464000, 0.4465000, 0.4466000, 0.4467000", \
                        "0.4471000, 0.4472000, 0.4473000, 0.4474000, 0.4475000, 0.4476000, 0.4477000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2 ("0.0005000, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496");
                    values ("0.4311000, 0.4312000, 0.4313000, 0.4314000, 0.4315000, 0.4316000, 0.4317000", \
                        "0.4321000, 0.4322000, 0.4323000, 0.4324000, 0.4325000, 0.4326000, 0.4327000", \
                        "0.4331000, 0.4332000, 0.4333000, 0.4334000, 0.4335000, 0.4336000, 0.4337000", \
                        "0.4341000, 0.4342000, 0.4343000, 0.4344000, 0.4345000, 0.4346000, 0.4347000", \
                        "0.4351000, 0.4352000, 0.4353000, 0.4354000, 0.4355000, 0.4356000, 0.4357000", \
                        "0.4361000, 0.4362000, 0.4363000, 0.4364000, 0.4365000, 0.4366000, 0.4367000", \
                        "0.4371000, 0.4372000, 0.4373000, 0.4374000, 0.4375000, 0.4376000, 0.4377000");
                }
            }
        }
    }
}
