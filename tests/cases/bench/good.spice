** a cut-down rld_integrator with the hierarchy and line forms of the xschem netlist
.subckt rld_integrator VCM VREF IBIAS RLD VDD VSS
*.PININFO VCM:I VREF:I IBIAS:I RLD:O VDD:B VSS:B
XOTA VREF sum out IBIAS VDD VSS rld_ota
XR[1] VCM r[0] VREF rppd w=1e-6 l=20.035e-6 m=1 b=0
XR[0] r[0] sum VREF rppd w=1e-6 l=20.035e-6 m=1 b=0
XC sum out cap_cmim w=45.59e-6 l=45.59e-6 m=1
.ends

* expanding   symbol:  rld_ota.sym # of pins=6
.subckt rld_ota INP INN OUT IBIAS VDD VSS
XTAIL[1] tail IBIAS VSS VSS rld_ota_nbias_unit
XTAIL[0] tail IBIAS VSS VSS rld_ota_nbias_unit
XMPOUT OUT a VDD VDD sg13_lv_pmos w=20u l=4u ng=5 m=1
XMNB2 vbn vbn nbm VSS sg13_lv_nmos
+ w=12U l=10000n ng=12 m=1
.ends

.subckt rld_ota_nbias_unit D G S B
XM1 D G n1 B sg13_lv_nmos w=2u l=10u ng=1 m=1
XM2 n1 G S B sg13_lv_nmos w=2u l=10u ng=1 m=1
.ends
.end
