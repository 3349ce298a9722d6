model/hipq_fit.sv
model/hipq_bias_m.sv
model/hipq_pfd_m.sv
model/hipq_cp_m.sv
model/hipq_lf_m.sv
model/hipq_ring_m.sv
model/hipq_div_m.sv
model/hipq_analog_m.sv
