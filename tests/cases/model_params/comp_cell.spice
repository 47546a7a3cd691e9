* a latch of test transistors, with one element that follows the latch
.subckt test_comp inp inn clk outp outn vdd vss
xtail tail clk vss vss test_nfet w=2 l=0.5
xinp xn inp tail vss test_nfet w=4 l=1
xinn xp inn tail vss test_nfet w=4 l=1
xbuf outp xn vss vss test_nfet w=1 l=0.25
.ends test_comp
