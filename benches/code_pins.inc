vb1_3 b1_3 0 pwl(0 0 100u {vdd*(floor(b1code/8)-2*floor(b1code/16))})
vb1_2 b1_2 0 pwl(0 0 100u {vdd*(floor(b1code/4)-2*floor(b1code/8))})
vb1_1 b1_1 0 pwl(0 0 100u {vdd*(floor(b1code/2)-2*floor(b1code/4))})
vb1_0 b1_0 0 pwl(0 0 100u {vdd*(b1code-2*floor(b1code/2))})
vb2_3 b2_3 0 pwl(0 0 100u {vdd*(floor(b2code/8)-2*floor(b2code/16))})
vb2_2 b2_2 0 pwl(0 0 100u {vdd*(floor(b2code/4)-2*floor(b2code/8))})
vb2_1 b2_1 0 pwl(0 0 100u {vdd*(floor(b2code/2)-2*floor(b2code/4))})
vb2_0 b2_0 0 pwl(0 0 100u {vdd*(b2code-2*floor(b2code/2))})
vth_4 th_4 0 pwl(0 0 100u {vdd*(floor(thcode/16)-2*floor(thcode/32))})
vth_3 th_3 0 pwl(0 0 100u {vdd*(floor(thcode/8)-2*floor(thcode/16))})
vth_2 th_2 0 pwl(0 0 100u {vdd*(floor(thcode/4)-2*floor(thcode/8))})
vth_1 th_1 0 pwl(0 0 100u {vdd*(floor(thcode/2)-2*floor(thcode/4))})
vth_0 th_0 0 pwl(0 0 100u {vdd*(thcode-2*floor(thcode/2))})
