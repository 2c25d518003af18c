* Luzrot ring: eight taps with their banks on a closed line with one crossing

* Needs rtwo_line, rtwo_line_x, rtwo_tap and rtwo_bank.
* ph[k] = lpK and ph[k+8] = lnK. The forward wave runs from tap k to tap k+1.
* eK holds tap K's lp and ln together until the kick.
.subckt rtwo_ring lp0 ln0 lp1 ln1 lp2 ln2 lp3 ln3 lp4 ln4 lp5 ln5 lp6 ln6 lp7 ln7
+ k0 k1 k2 k3 k4 k5 k6 k7 e0 e1 e2 e3 e4 e5 e6 e7 pwr_b bank_on vsw vdda vssa

* taps
xtap0 lp0 ln0 bp0 bn0 k0 e0 pwr_b bank_on vsw vdda vssa rtwo_tap
xtap1 lp1 ln1 bp1 bn1 k1 e1 pwr_b bank_on vsw vdda vssa rtwo_tap
xtap2 lp2 ln2 bp2 bn2 k2 e2 pwr_b bank_on vsw vdda vssa rtwo_tap
xtap3 lp3 ln3 bp3 bn3 k3 e3 pwr_b bank_on vsw vdda vssa rtwo_tap
xtap4 lp4 ln4 bp4 bn4 k4 e4 pwr_b bank_on vsw vdda vssa rtwo_tap
xtap5 lp5 ln5 bp5 bn5 k5 e5 pwr_b bank_on vsw vdda vssa rtwo_tap
xtap6 lp6 ln6 bp6 bn6 k6 e6 pwr_b bank_on vsw vdda vssa rtwo_tap
xtap7 lp7 ln7 bp7 bn7 k7 e7 pwr_b bank_on vsw vdda vssa rtwo_tap

* banks
xbank0 lp0 ln0 bp0 bn0 rtwo_bank
xbank1 lp1 ln1 bp1 bn1 rtwo_bank
xbank2 lp2 ln2 bp2 bn2 rtwo_bank
xbank3 lp3 ln3 bp3 bn3 rtwo_bank
xbank4 lp4 ln4 bp4 bn4 rtwo_bank
xbank5 lp5 ln5 bp5 bn5 rtwo_bank
xbank6 lp6 ln6 bp6 bn6 rtwo_bank
xbank7 lp7 ln7 bp7 bn7 rtwo_bank

* line
xseg0 lp0 ln0 lp1 ln1 vssa rtwo_line tap=0
xseg1 lp1 ln1 lp2 ln2 vssa rtwo_line tap=1
xseg2 lp2 ln2 lp3 ln3 vssa rtwo_line tap=2
xseg3 lp3 ln3 lp4 ln4 vssa rtwo_line tap=3
xseg4 lp4 ln4 lp5 ln5 vssa rtwo_line tap=4
xseg5 lp5 ln5 lp6 ln6 vssa rtwo_line tap=5
xseg6 lp6 ln6 lp7 ln7 vssa rtwo_line tap=6
* crossing: lp7 goes on as ln0, ln7 as lp0
xseg7 lp7 ln7 ln0 lp0 vssa rtwo_line_x tap=7

* Estimated wire loads. The bank bottom plates (met3, about 7 fF each) and
* their strap to the switch are counted on bp and bn.
cw_vsw vsw vssa 2p
cw_pwr_b pwr_b vssa 1.5p
cw_bank_on bank_on vssa 1.5p
cw_bp0 bp0 vssa 8f
cw_bn0 bn0 vssa 8f
cw_bp1 bp1 vssa 8f
cw_bn1 bn1 vssa 8f
cw_bp2 bp2 vssa 8f
cw_bn2 bn2 vssa 8f
cw_bp3 bp3 vssa 8f
cw_bn3 bn3 vssa 8f
cw_bp4 bp4 vssa 8f
cw_bn4 bn4 vssa 8f
cw_bp5 bp5 vssa 8f
cw_bn5 bn5 vssa 8f
cw_bp6 bp6 vssa 8f
cw_bn6 bn6 vssa 8f
cw_bp7 bp7 vssa 8f
cw_bn7 bn7 vssa 8f
.ends rtwo_ring
