* a pair with known wiring: INT 1.5 fF + 0.25 fF + 1 aF, INTB 1.5 fF + 0.3 fF
.subckt pair INT INTB VSS
X0 INT INTB VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 INT VSS 1.5f
C1 INT INTB 0.25f
C2 INTB VSS 1.55e-15
C3 INTB LAT 0.0003p
C4 INT LAT 1a
C5 LAT VSS 9f
.ends
