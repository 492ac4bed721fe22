.subckt ishp_core VDD VSS VDDO VSSO VDDD IBIAS IN FB OUT EN_BIAS EN_DRIVE BIAS_OK

* ENABLE LEVEL SHIFTERS
xshift_bias VDDD VDD VSS EN_BIAS EB EBB ishp_lvlshift
xshift_drive VDDD VDD VSS EN_DRIVE ED EDB ishp_lvlshift

* LEAF CELLS
xbias VDD VSS VDDD IBIAS EB EBB VBNT VBPT VBN VBP VCN VCP BG BIAS_OK ishp_bias
xinput VDD VSS IN FB VBNT VBPT VBN VCN VCP XT XB GP GN EB EBB ishp_input
xclassab VDD VSS VBN VBP XT XB GP GN DRV DRVB EB EBB ishp_classab
xoutput VDD VSS VDDO VSSO GP GN OUT ED EDB BG DRV DRVB ishp_output

* WIRE LOADS
* The kit's cparasitic at 0.1 fF/um of Metal2, on route lengths estimated from the floorplan
* (bias and shifters left, input pairs middle, output stage right). They leave once the core is drawn.
* bias lines, 70 um to the input pairs and the class-AB stacks
xw_vbnt VBNT VSS cparasitic C=7f
xw_vbpt VBPT VSS cparasitic C=7f
xw_vbn VBN VSS cparasitic C=10f
xw_vbp VBP VSS cparasitic C=10f
xw_vcn VCN VSS cparasitic C=7f
xw_vcp VCP VSS cparasitic C=7f
* summing nodes, 40 um between the summing cascodes and the class-AB devices
xw_xt XT VSS cparasitic C=4f
xw_xb XB VSS cparasitic C=4f
* output gates, 80 um to the output devices and the Miller capacitors
xw_gp GP VSS cparasitic C=8f
xw_gn GN VSS cparasitic C=8f
* enable lines, 120 um across the macro
xw_eb EB VSS cparasitic C=12f
xw_ebb EBB VSS cparasitic C=12f
xw_ed ED VSS cparasitic C=12f
xw_edb EDB VSS cparasitic C=12f
xw_bg BG VSS cparasitic C=12f
xw_drv DRV VSS cparasitic C=6f
xw_drvb DRVB VSS cparasitic C=6f
* signal ports, 60 um from the pins to the input pairs
xw_in IN VSS cparasitic C=6f
xw_fb FB VSS cparasitic C=6f
.ends ishp_core
