* ---------------------------------------------------------------------------
* rect_active_diode.sp  pMOS switch with trimmed comparator
* ---------------------------------------------------------------------------
.subckt rect_active_diode ac vdc vbias vdrv vss code3 code2 code1 code0 gate
xsw   ac vdc gate rect_pswitch
xcmp  ac vbias vdrv trim gate vss rect_comparator
xdac  vbias vss code3 code2 code1 code0 trim rect_dac

* ------------------------------------------------------------ wire loads
cgate gate vss 10f
ctrim trim vss 5f
cac   ac vss 10f
.ends rect_active_diode
