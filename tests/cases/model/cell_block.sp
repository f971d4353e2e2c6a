* Cell block with known currents
* The read sources feed 50 uA (BL) and 60 uA (BLB). The retention cells draw 6 pA from their rail
* and 2 pA from their bitlines (storing one), and 8 pA and 4 pA (storing zero): 10 pA on average.
vdd VDD 0 1.2
vblr0 blr0 0 1.2
rblr0 blr0 0 24k
vblbr1 blbr1 0 1.2
rblbr1 blbr1 0 20k
vrail0 rail0 0 0.8
rrail0 rail0 0 133.333333G
vbll0 bll0 0 0.8
rbll0 bll0 0 400G
vrail1 rail1 0 0.8
rrail1 rail1 0 100G
vbll1 bll1 0 0.8
rbll1 bll1 0 200G
.subckt one
vq q 0 0.8
.ends
.subckt zero
vq q 0 0
.ends
xleak0 one
xleak1 zero
