rtl/model/kelmag_sensor_model.sv
rtl/model/kelmag_refgen_model.sv
rtl/model/kelmag_switch_model.sv
rtl/model/kelmag_integrator_model.sv
rtl/model/kelmag_comparator_model.sv
rtl/model/kelmag_model.sv
