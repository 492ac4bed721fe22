.subckt ishp_core VDD VSS VDDO VSSO VDDD IBIAS IN FB OUT EN_BIAS EN_DRIVE BIAS_OK

* ENABLE LEVEL SHIFTERS
xshift_bias VDDD VDD VSS EN_BIAS EB EBB ishp_lvlshift
xshift_drive VDDD VDD VSS EN_DRIVE ED EDB ishp_lvlshift

* LEAF CELLS
xbias VDD VSS VDDD IBIAS EB EBB VBNT VBPT VBN VBP VCN VCP BG BIAS_OK ishp_bias
xinput VDD VSS IN FB VBNT VBPT VBN VCN VCP XT XB GP GN EB EBB ishp_input
xclassab VDD VSS VBN VBP XT XB GP GN DRV DRVB EB EBB ishp_classab
xoutput VDD VSS VDDO VSSO GP GN OUT ED EDB BG DRV DRVB ishp_output

.ends ishp_core
