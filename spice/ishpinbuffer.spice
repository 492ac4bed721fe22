.subckt ishpinbuffer VDD VSS VDDO VSSO VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK
xcore VDD VSS VDDO VSSO VDDD IBIAS IN OUT OUT EN_BIAS EN_DRIVE BIAS_OK ishp_core
.ends ishpinbuffer
