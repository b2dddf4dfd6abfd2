# Structures of lna_core in lna/lna.spice, each as the library call that draws
# it, without an origin. lna_parts holds three words a part: its name, its
# schematic instances, and its proc with options. tests/magic/lna_parts.tcl draws every part alone, and the
# core's layout script places them.
set lna_parts {
    nmos_ref    {XNR XNO}
                {mirror_simple -device sg13_lv_nmos -w 20 -l 4 -fingers 4 -ratios {1 1} -nets {IREF PR VSS VSS}}
    pmos_bias   {XPR1-4 XPA1-4 XPB1-7 XPC1}
                {mirror_simple -device sg13_lv_pmos -w 10 -l 1 -fingers 2 -ratios {4 4 7 1} -nets {PR X1 X3 VCAS VDD VDD}}
    vcas_upper  {XNC1}
                {mos_array -w 2 -l 1 -fingers 1 -nets {VCAS VCAS NC VSS}}
    vcas_lower  {XNC2}
                {mos_array -w 2 -l 0.5 -fingers 1 -nets {NC NC VSS VSS}}
    m1_replica  {XM1R}
                {mos_array -w 4.44 -l 0.13 -fingers 1 -nets {X1M X1 VSS VSS}}
    m2_replica  {XM2R}
                {mos_array -w 4.44 -l 0.13 -fingers 1 -nets {X1 VCAS X1M VSS}}
    m1          {XM1}
                {mos_array -w 199.8 -l 0.13 -fingers 45 -nets {D0 RFIN LS VSS}}
    cascode1    {XM2A1-15 XM2D1-15}
                {steering_array -w 13.32 -l 0.13 -fingers 3 -groups {1 14} -nets {D0 D1 VDD VCAS VSS S1A S1D VSS}}
    m3_replica  {XM3R}
                {mos_array -w 5 -l 0.13 -fingers 1 -nets {X3M X3 VSS VSS}}
    m4_replica  {XM4R}
                {mos_array -w 5 -l 0.13 -fingers 1 -nets {X3 VCAS X3M VSS}}
    m3          {XM3}
                {mos_array -w 200 -l 0.13 -fingers 40 -nets {D3 G3 VSS VSS}}
    cascode2    {XM4A1-20 XM4D1-20}
                {steering_array -w 10 -l 0.13 -fingers 2 -groups {9 11} -nets {D3 D2 VDD VCAS VSS S2A S2D VSS}}
    r1          {XR1}
                {res_array -w 7 -l 2.8 -ratios {1} -nets {{VDD D1}} -body VSS}
    rb1         {XRB1}
                {res_array -w 0.5 -l 40 -ratios {1} -nets {{X1 RFIN}} -body VSS}
    rb3         {XRB3}
                {res_array -w 0.5 -l 20 -ratios {1} -nets {{X3 G3}} -body VSS}
    cex_base    {XCEX.XCB}
                {cap_group -units 1 -w 6.3 -l 6.3 -nets {RFIN LS}}
    cex_bit0    {XCEX.XC01 XCEX.XS01 XCEX.XP0}
                {switched_cap -units 1 -w 6.65 -l 6.65 -switch_w 20 -switch_l 0.13 -switch_fingers 10 -bias_w 0.3 -bias_l 6
                 -nets {RFIN LS B0 VSS VDD}}
    cex_bit1    {XCEX.XC11-12 XCEX.XS11-12 XCEX.XP1}
                {switched_cap -units 2 -w 6.65 -l 6.65 -switch_w 20 -switch_l 0.13 -switch_fingers 10 -bias_w 0.3 -bias_l 6
                 -nets {RFIN LS B1 VSS VDD}}
    cex_bit2    {XCEX.XC21-24 XCEX.XS21-24 XCEX.XP2}
                {switched_cap -units 4 -w 6.65 -l 6.65 -switch_w 20 -switch_l 0.13 -switch_fingers 10 -bias_w 0.3 -bias_l 6
                 -nets {RFIN LS B2 VSS VDD}}
    load_bit0   {XCL.XC01 XCL.XS01 XCL.XP0}
                {switched_cap -units 1 -w 10 -l 10 -switch_w 15 -switch_l 0.13 -switch_fingers 5 -bias_w 0.3 -bias_l 6
                 -nets {D2 VSS E0 VSS VDD}}
    load_bit1   {XCL.XC11-12 XCL.XS11-12 XCL.XP1}
                {switched_cap -units 2 -w 10 -l 10 -switch_w 15 -switch_l 0.13 -switch_fingers 5 -bias_w 0.3 -bias_l 6
                 -nets {D2 VSS E1 VSS VDD}}
    load_bit2   {XCL.XC21-24 XCL.XS21-24 XCL.XP2}
                {switched_cap -units 4 -w 10 -l 10 -switch_w 15 -switch_l 0.13 -switch_fingers 5 -bias_w 0.3 -bias_l 6
                 -nets {D2 VSS E2 VSS VDD}}
    inv_byp1    {XIB1}
                {cmos_switch -form inverter -wn 1 -wp 2 -l 0.13 -nets {BYP1 BYP1B VDD VSS VDD VSS}}
    inv_byp2    {XIB2}
                {cmos_switch -form inverter -wn 1 -wp 2 -l 0.13 -nets {BYP2 BYP2B VDD VSS VDD VSS}}
    inv_s1a     {XI1A}
                {cmos_switch -form inverter -wn 1 -wp 2 -l 0.13 -nets {BYP1 S1A VCAS VSS VDD VSS}}
    inv_s1d     {XI1D}
                {cmos_switch -form inverter -wn 1 -wp 2 -l 0.13 -nets {BYP1B S1D VCAS VSS VDD VSS}}
    inv_s2a     {XI2A}
                {cmos_switch -form inverter -wn 1 -wp 2 -l 0.13 -nets {BYP2 S2A VCAS VSS VDD VSS}}
    inv_s2d     {XI2D}
                {cmos_switch -form inverter -wn 1 -wp 2 -l 0.13 -nets {BYP2B S2D VCAS VSS VDD VSS}}
    buf_cex0    {XBC0} {cmos_switch -form buffer -wn 1 -wp 2 -l 0.13 -nets {CEX0 B0 VDD VSS VDD VSS}}
    buf_cex1    {XBC1} {cmos_switch -form buffer -wn 1 -wp 2 -l 0.13 -nets {CEX1 B1 VDD VSS VDD VSS}}
    buf_cex2    {XBC2} {cmos_switch -form buffer -wn 1 -wp 2 -l 0.13 -nets {CEX2 B2 VDD VSS VDD VSS}}
    buf_cl0     {XBL0} {cmos_switch -form buffer -wn 1 -wp 2 -l 0.13 -nets {CL0 E0 VDD VSS VDD VSS}}
    buf_cl1     {XBL1} {cmos_switch -form buffer -wn 1 -wp 2 -l 0.13 -nets {CL1 E1 VDD VSS VDD VSS}}
    buf_cl2     {XBL2} {cmos_switch -form buffer -wn 1 -wp 2 -l 0.13 -nets {CL2 E2 VDD VSS VDD VSS}}
    c_vcas      {XCVC} {mim_bypass -w 36 -l 36 -nets {VCAS VSS}}
    c_x1        {XCX1} {mim_bypass -w 30 -l 30 -nets {X1 VSS}}
    c_x3        {XCX3} {mim_bypass -w 30 -l 30 -nets {X3 VSS}}
    c_couple    {XCC}  {mim_bypass -w 36 -l 36 -nets {D1 G3}}
    c_out       {XCO}  {mim_bypass -w 30 -l 30 -nets {D2 RFOUT}}
    c_s1a       {XCS1A} {mim_bypass -w 42 -l 42 -nets {S1A VSS}}
    c_s1d       {XCS1D} {mim_bypass -w 42 -l 42 -nets {S1D VSS}}
    c_s2a       {XCS2A} {mim_bypass -w 34 -l 34 -nets {S2A VSS}}
    c_s2d       {XCS2D} {mim_bypass -w 34 -l 34 -nets {S2D VSS}}
    c_b0        {XCB0} {mim_bypass -w 26 -l 26 -nets {B0 VSS}}
    c_b1        {XCB1} {mim_bypass -w 26 -l 26 -nets {B1 VSS}}
    c_b2        {XCB2} {mim_bypass -w 26 -l 26 -nets {B2 VSS}}
    c_e0        {XCE0} {mim_bypass -w 26 -l 26 -nets {E0 VSS}}
    c_e1        {XCE1} {mim_bypass -w 26 -l 26 -nets {E1 VSS}}
    c_e2        {XCE2} {mim_bypass -w 26 -l 26 -nets {E2 VSS}}
}
