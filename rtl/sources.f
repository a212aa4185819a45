rtl/ebb_pkg.sv
rtl/ebb_prbs_gen.sv
rtl/ebb_tx_word.sv
rtl/ebb_ser84.sv
rtl/ebb_prbs_chk.sv
rtl/ebb_train_alu.sv
rtl/ebb_train_lanes.sv
rtl/ebb_train_ctrl.sv
rtl/ebb_code_dec.sv
rtl/ebb_regs.sv
rtl/ebb_quad_top.sv
