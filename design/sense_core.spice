.subckt sense_core BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_N SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 WD0 WDB0 WD1 WDB1 WD2 WDB2 WD3 WDB3 Q0 Q1 Q2 Q3 DOUT0 DOUT1 DOUT2 DOUT3 CAL VDD_MUX VDD_AMP VSS

* BIT 0
xmux0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_N dl0 dlb0 WD0 WDB0 VDD_MUX VSS column_mux
xamp0 dl0 dlb0 SAE CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q0 DOUT0 VDD_AMP VSS sense_amp

* BIT 1
xmux1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_N dl1 dlb1 WD1 WDB1 VDD_MUX VSS column_mux
xamp1 dl1 dlb1 SAE CAL TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 Q1 DOUT1 VDD_AMP VSS sense_amp

* BIT 2
xmux2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_N dl2 dlb2 WD2 WDB2 VDD_MUX VSS column_mux
xamp2 dl2 dlb2 SAE CAL TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 Q2 DOUT2 VDD_AMP VSS sense_amp

* BIT 3
xmux3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 PRE_N dl3 dlb3 WD3 WDB3 VDD_MUX VSS column_mux
xamp3 dl3 dlb3 SAE CAL TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 Q3 DOUT3 VDD_AMP VSS sense_amp
.ends sense_core
