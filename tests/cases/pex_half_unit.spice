* Test case for tests/test_pex.py in the form of klayout-pex 0.11.1's netlist (extract --pdk ihp-sg13g2 --2.5D --mode RC --blackbox y); no run made it
*********************************************************
*** The banner below has the shape of the tool's own
*** -----------------------------------------------------
***     Extraction Engine: KPEX/2.5D
***     Technology: ihp_sg13g2
*********************************************************

.SUBCKT half_unit B P SWA SWB VOFF VSS
X$1 SWA.P0.nSD B.P0.GatPoly SWB.P0.nSD VSS sg13_lv_nmos w=3.6e-06 l=1.3e-07
+ as=1.368e-12 ad=6.84e-13 ps=7.96e-06 pd=3.98e-06
X$2 SWB.P0.nSD B.P1.GatPoly SWA.P1.nSD VSS sg13_lv_nmos w=3.6e-06 l=1.3e-07
+ as=6.84e-13 ad=1.368e-12 ps=3.98e-06 pd=7.96e-06
X$3 SWA.P2.nSD B.P2.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=5e-07 l=1.3e-07
+ as=1.9e-13 ad=1.9e-13 ps=1.76e-06 pd=1.76e-06
X$4 SWA.P0.GatPoly \$8 VSS rppd w=5e-07 l=4e-06 ps=0 b=0 m=1
X$5 VOFF.P0.GatPoly \$8.P1.GatPoly VSS rppd w=5e-07 l=4e-06 ps=0 b=0 m=1
X$6 SWA.P0.MIM P.P0.Metal5 cap_cmim w=8e-06 l=8e-06 m=1
Cext_1 \$8 VSS 0.092477f
Cext_2 \$8.$2.Metal1 SWA.$1.Metal1 0.00623655f
Cext_3 B SWA 0.00725507f
Cext_4 B VSS 0.00422861f
Cext_5 B VSS 0.0408939f
Cext_6 B.$0.GatPoly SWA.$1.Metal1 0.00440483f
Cext_7 B.P2.GatPoly VSS 0.0684168f
Cext_8 P VSS 0.552648f
Cext_9 P.P0.Metal5 SWA 0.0573275f
Cext_10 SWA.P0.nSD VSS 0.00278284f
Cext_11 VOFF VSS 0.17439f
Rext_1 \$8 \$8.$2.Metal1 15
Rext_2 \$8.$2.Metal1 \$8.P1.GatPoly 15
Rext_3 B B.$0.GatPoly 0.273166666667
Rext_4 B B.P2.GatPoly 113.076923077
Rext_5 B.$0.GatPoly B.P0.GatPoly 29.6153846154
Rext_6 B.$0.GatPoly B.P1.GatPoly 29.6153846154
Rext_7 P P.P0.Metal5 0.0214509482759
Rext_8 SWA SWA.$1.Metal1 0.273166666667
Rext_9 SWA SWA.$2.Metal1 0.546333333333
Rext_10 SWA SWA.P0.GatPoly 15
Rext_11 SWA SWA.P0.MIM 0.05
Rext_12 SWA.$1.Metal1 SWA.P0.nSD 17
Rext_13 SWA.$1.Metal1 SWA.P1.nSD 17
Rext_14 SWA.$2.Metal1 SWA.P2.nSD 17
Rext_15 SWB SWB.P0.nSD 8.5
Rext_16 VOFF VOFF.P0.GatPoly 15
Rext_17 VSS VSS.P0.nSD 17
.ENDS half_unit
