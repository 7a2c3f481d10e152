// channel model parameters for the records' cases: 150 mV/fC, 37 ns, no baseline or trip offset,
// 700 e; the threshold 98.055 mV, 0.6537 fC
`define GF_GAIN_MV_FC 150
`define GF_TPEAK_NS 37
`define GF_BASE_MV 0
`define GF_ENC_E 700
`define GF_THR_OFS_MV 0
`define GF_HYST_MV 11
`define GF_DELAY_NS 10
`define GF_TSTART_NS 120
`define GF_VTH_MV 98.055
