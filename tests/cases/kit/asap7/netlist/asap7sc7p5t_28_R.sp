* A made-up cell in the layout of the kit's netlist with parasitics: an inverter INVT whose
* input and output wires are split by parasitic resistors, with a PM_ subcircuit per net.
* Known answer: the nodes of the A net (1..5 of PM_INVT%A) join into A, those of the Y net into
* Y, the NMOS source into VSS; 0.1f + 0.2f on A to VSS (0.3f), 0.05f between A and Y, 0.4f on Y
* to VSS; the 0.7f of c3, between two nodes of the A net, is dropped.
.subckt INVT VSS VDD A Y
*
M0 N_Y VSS_g_n N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 N_Y N_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08
+ nfin=2 $X=0.071 $Y=0.189
x_PM_INVT%A vss A N_g VSS_g_n PM_INVT%A
x_PM_INVT%Y vss Y N_Y PM_INVT%Y
cc_1 N_g N_Y 0.05f $X=0.05 $Y=0.1
r9 N_M0_s VSS 0.04 $w=5.4e-08
.ends

.subckt PM_INVT%A vss 1 2 3
c1 1 vss 0.1f $X=0.07
c2 2 vss 0.2f
c3 4 5 0.7f
r1 1 4 5.5 $layer=M1
r2 4 2 2.1
r3 5 3 19.3
r4 2 5 3.0
.ends

.subckt PM_INVT%Y vss 1 2
c1 2 vss 0.4f
r1 1 2 0.23
.ends
