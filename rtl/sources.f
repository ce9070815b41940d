# daprsa_digital in compile order; kit cells come from the library
daprsa_sync.sv
daprsa_core.sv
daprsa_logic.sv
daprsa_stop_detect.sv
daprsa_range.sv
daprsa_regs.sv
daprsa_handover.sv
daprsa_control.sv
daprsa_digital.sv
