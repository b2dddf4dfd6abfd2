* multi-band 1.85 to 2.8 GHz LNA: two steered cascode stages, 3-bit Cex and load arrays, bias from IREF

* static inverter between its own rails
.subckt lna_inv A Y HI LO VDD VSS
XP Y A HI VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN Y A LO VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* code buffer, two inverters on the supply
.subckt lna_buf A Y VDD VSS
X1 A AB VDD VSS VDD VSS lna_inv
X2 AB Y VDD VSS VDD VSS lna_inv
.ends

* 3-bit Cex between M1 gate G and source S: base and bits of 1, 2 and 4 units, each unit under its own
* switch, and an off bit held at VDD by a long pmos so that its switch junction stays reverse biased
.subckt lna_cex G S B0 B1 B2 VDD VSS
XCB G S cap_cmim w=6.3u l=6.3u
XC01 G M0 cap_cmim w=6.65u l=6.65u
XS01 M0 B0 S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XP0 M0 B0 VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1
XC11 G M1 cap_cmim w=6.65u l=6.65u
XC12 G M1 cap_cmim w=6.65u l=6.65u
XS11 M1 B1 S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XS12 M1 B1 S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XP1 M1 B1 VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1
XC21 G M2 cap_cmim w=6.65u l=6.65u
XC22 G M2 cap_cmim w=6.65u l=6.65u
XC23 G M2 cap_cmim w=6.65u l=6.65u
XC24 G M2 cap_cmim w=6.65u l=6.65u
XS21 M2 B2 S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XS22 M2 B2 S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XS23 M2 B2 S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XS24 M2 B2 S VSS sg13_lv_nmos w=20u l=0.13u ng=10
XP2 M2 B2 VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1
.ends

* 3-bit load array from the stage-2 drain D to VSS, units as in lna_cex
.subckt lna_cload D B0 B1 B2 VDD VSS
XC01 D M0 cap_cmim w=10u l=10u
XS01 M0 B0 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XP0 M0 B0 VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1
XC11 D M1 cap_cmim w=10u l=10u
XC12 D M1 cap_cmim w=10u l=10u
XS11 M1 B1 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XS12 M1 B1 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XP1 M1 B1 VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1
XC21 D M2 cap_cmim w=10u l=10u
XC22 D M2 cap_cmim w=10u l=10u
XC23 D M2 cap_cmim w=10u l=10u
XC24 D M2 cap_cmim w=10u l=10u
XS21 M2 B2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XS22 M2 B2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XS23 M2 B2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XS24 M2 B2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=5
XP2 M2 B2 VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1
.ends

* everything but the two load spirals, which connect VDD to D1 and D2
.subckt lna_core RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS D1 D2

* reference mirror, IREF to the pmos ratio array in units of 25 uA
XNR IREF IREF VSS VSS sg13_lv_nmos w=20u l=4u ng=4
XNO PR IREF VSS VSS sg13_lv_nmos w=20u l=4u ng=4
XPR1 PR PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPR2 PR PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPR3 PR PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPR4 PR PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
* 100 uA into the M1 replica
XPA1 X1 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPA2 X1 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPA3 X1 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPA4 X1 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
* 175 uA into the M3 replica
XPB1 X3 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPB2 X3 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPB3 X3 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPB4 X3 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPB5 X3 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPB6 X3 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XPB7 X3 PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2
* 25 uA into the cascode gate stack
XPC1 VCAS PR VDD VDD sg13_lv_pmos w=10u l=1u ng=2

* cascode gate line
XNC1 VCAS VCAS NC VSS sg13_lv_nmos w=2u l=1u ng=1
XNC2 NC NC VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XCVC VCAS VSS cap_cmim w=36u l=36u

* M1 replica, one finger of M1 under one finger of a stage-1 cascode unit, at M1's drain voltage
XM1R X1M X1 VSS VSS sg13_lv_nmos w=4.44u l=0.13u ng=1
XM2R X1 VCAS X1M VSS sg13_lv_nmos w=4.44u l=0.13u ng=1
XCX1 X1 VSS cap_cmim w=30u l=30u
XRB1 X1 RFIN VSS rppd w=0.5u l=40u

* stage 1
XM1 D0 RFIN LS VSS sg13_lv_nmos w=199.8u l=0.13u ng=45
XCEX RFIN LS B0 B1 B2 VDD VSS lna_cex
XR1 VDD D1 VSS rppd w=7u l=2.8u

* stage-1 cascode, 15 units of 3 fingers on D0; unit 1 stays on the load side
XM2A1 D1 VCAS D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D1 VDD VSS D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A2 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D2 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A3 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D3 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A4 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D4 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A5 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D5 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A6 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D6 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A7 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D7 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A8 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D8 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A9 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D9 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A10 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D10 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A11 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D11 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A12 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D12 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A13 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D13 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A14 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D14 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2A15 D1 S1A D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3
XM2D15 VDD S1D D0 VSS sg13_lv_nmos w=13.32u l=0.13u ng=3

* interstage coupling and M3 replica
XCC D1 G3 cap_cmim w=36u l=36u
XM3R X3M X3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XM4R X3 VCAS X3M VSS sg13_lv_nmos w=5u l=0.13u ng=1
XCX3 X3 VSS cap_cmim w=30u l=30u
XRB3 X3 G3 VSS rppd w=0.5u l=20u

* stage 2
XM3 D3 G3 VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40

* stage-2 cascode, 20 units of 2 fingers on D3; units 1 to 9 stay on the load side
XM4A1 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D1 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A2 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D2 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A3 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D3 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A4 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D4 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A5 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D5 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A6 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D6 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A7 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D7 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A8 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D8 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A9 D2 VCAS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D9 VDD VSS D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A10 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D10 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A11 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D11 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A12 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D12 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A13 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D13 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A14 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D14 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A15 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D15 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A16 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D16 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A17 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D17 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A18 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D18 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A19 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D19 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4A20 D2 S2A D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4D20 VDD S2D D3 VSS sg13_lv_nmos w=10u l=0.13u ng=2

* stage-2 tank and output tap
XCL D2 E0 E1 E2 VDD VSS lna_cload
XCO D2 RFOUT cap_cmim w=30u l=30u

* mode lines: load side at VCAS and dump side at VSS in normal mode, the other way round when bypassed
XIB1 BYP1 BYP1B VDD VSS VDD VSS lna_inv
XIB2 BYP2 BYP2B VDD VSS VDD VSS lna_inv
XI1A BYP1 S1A VCAS VSS VDD VSS lna_inv
XI1D BYP1B S1D VCAS VSS VDD VSS lna_inv
XI2A BYP2 S2A VCAS VSS VDD VSS lna_inv
XI2D BYP2B S2D VCAS VSS VDD VSS lna_inv
XCS1A S1A VSS cap_cmim w=42u l=42u
XCS1D S1D VSS cap_cmim w=42u l=42u
XCS2A S2A VSS cap_cmim w=34u l=34u
XCS2D S2D VSS cap_cmim w=34u l=34u

* code buffers, each switch gate line bypassed so that the switches sit at ac ground
XBC0 CEX0 B0 VDD VSS lna_buf
XBC1 CEX1 B1 VDD VSS lna_buf
XBC2 CEX2 B2 VDD VSS lna_buf
XBL0 CL0 E0 VDD VSS lna_buf
XBL1 CL1 E1 VDD VSS lna_buf
XBL2 CL2 E2 VDD VSS lna_buf
XCB0 B0 VSS cap_cmim w=26u l=26u
XCB1 B1 VSS cap_cmim w=26u l=26u
XCB2 B2 VSS cap_cmim w=26u l=26u
XCE0 E0 VSS cap_cmim w=26u l=26u
XCE1 E1 VSS cap_cmim w=26u l=26u
XCE2 E2 VSS cap_cmim w=26u l=26u
.ends

* the core with the stage-1 and stage-2 load spirals
.subckt lna RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS
XCORE RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS D1 D2 lna_core
XL1 VDD D1 VSS inductor2 w=5u s=2.1u d=150u nr_r=7
XL2 VDD D2 VSS inductor2 w=12u s=2.1u d=180u nr_r=3
.ends
