// Model parameters of the logic bench

// Hand-typed from the typ column of doc/notes/model.rst (make model-check at commit 4fb5745).
// That note gives only the worst critical charge of each phase, so all four cases of a phase
// take it here. The logic bench checks cycles and data, never a figure that these set.
`define SIBRA_PARAMETERS \
    .VDD_V(1.2), \
    .VRET_V(0.8), \
    .T_WLEN_NS(0.469), \
    .T_WL_NS(0.294), \
    .C_BL_FF(46.2), \
    .V_SPLIT_V(0.1), \
    .I_READ_UA(53.7), \
    .T_SAE_NS(0.521), \
    .T_SENSE_RISE_NS(0.327), \
    .T_SENSE_FALL_NS(0.284), \
    .T_OUT_RISE_NS(0.061), \
    .T_OUT_FALL_NS(0.079), \
    .I_LEAK_CELL_PA(9.11), \
    .QCRIT_IDLE_Q1_FC(23.6), \
    .QCRIT_IDLE_Q0_FC(23.6), \
    .QCRIT_IDLE_QB1_FC(23.6), \
    .QCRIT_IDLE_QB0_FC(23.6), \
    .QCRIT_READ_Q1_FC(17.7), \
    .QCRIT_READ_Q0_FC(17.7), \
    .QCRIT_READ_QB1_FC(17.7), \
    .QCRIT_READ_QB0_FC(17.7), \
    .QCRIT_HALF_Q1_FC(18.1), \
    .QCRIT_HALF_Q0_FC(18.1), \
    .QCRIT_HALF_QB1_FC(18.1), \
    .QCRIT_HALF_QB0_FC(18.1), \
    .QCRIT_RETENTION_Q1_FC(14.6), \
    .QCRIT_RETENTION_Q0_FC(14.6), \
    .QCRIT_RETENTION_QB1_FC(14.6), \
    .QCRIT_RETENTION_QB0_FC(14.6)
