* Over-range levels, written by scripts/overrange_levels.py
* level k is sampled on clk falling edge warm+k+1
vlevel level 0 pwl(
+ 0 0
+ {(warm+0)*tclk+20.0n} 0.000000
+ {(warm+0)*tclk+21.0n} 0.650000
+ {(warm+1)*tclk+20.0n} 0.650000
+ {(warm+1)*tclk+21.0n} 0.002344
+ {(warm+2)*tclk+20.0n} 0.002344
+ {(warm+2)*tclk+21.0n} -0.650000
+ {(warm+3)*tclk+20.0n} -0.650000
+ {(warm+3)*tclk+21.0n} 0.002344
+ {(warm+4)*tclk+20.0n} 0.002344
+ {(warm+4)*tclk+21.0n} 0.700000
+ {(warm+5)*tclk+20.0n} 0.700000
+ {(warm+5)*tclk+21.0n} 0.002344
+ {(warm+6)*tclk+20.0n} 0.002344
+ {(warm+6)*tclk+21.0n} -0.700000
+ {(warm+7)*tclk+20.0n} -0.700000
+ {(warm+7)*tclk+21.0n} 0.002344
+ {(warm+8)*tclk+20.0n} 0.002344
+ {(warm+8)*tclk+21.0n} 0.650000
+ {(warm+9)*tclk+20.0n} 0.650000
+ {(warm+9)*tclk+21.0n} 0.152344
+ {(warm+10)*tclk+20.0n} 0.152344
+ {(warm+10)*tclk+21.0n} -0.650000
+ {(warm+11)*tclk+20.0n} -0.650000
+ {(warm+11)*tclk+21.0n} 0.152344
+ {(warm+12)*tclk+20.0n} 0.152344
+ {(warm+12)*tclk+21.0n} 0.700000
+ {(warm+13)*tclk+20.0n} 0.700000
+ {(warm+13)*tclk+21.0n} 0.152344
+ {(warm+14)*tclk+20.0n} 0.152344
+ {(warm+14)*tclk+21.0n} -0.700000
+ {(warm+15)*tclk+20.0n} -0.700000
+ {(warm+15)*tclk+21.0n} 0.152344
+ {(warm+16)*tclk+20.0n} 0.152344
+ {(warm+16)*tclk+21.0n} 0.650000
+ {(warm+17)*tclk+20.0n} 0.650000
+ {(warm+17)*tclk+21.0n} -0.152344
+ {(warm+18)*tclk+20.0n} -0.152344
+ {(warm+18)*tclk+21.0n} -0.650000
+ {(warm+19)*tclk+20.0n} -0.650000
+ {(warm+19)*tclk+21.0n} -0.152344
+ {(warm+20)*tclk+20.0n} -0.152344
+ {(warm+20)*tclk+21.0n} 0.700000
+ {(warm+21)*tclk+20.0n} 0.700000
+ {(warm+21)*tclk+21.0n} -0.152344
+ {(warm+22)*tclk+20.0n} -0.152344
+ {(warm+22)*tclk+21.0n} -0.700000
+ {(warm+23)*tclk+20.0n} -0.700000
+ {(warm+23)*tclk+21.0n} -0.152344
+ {(warm+24)*tclk+20.0n} -0.152344
+ {(warm+24)*tclk+21.0n} 0.650000
+ {(warm+25)*tclk+20.0n} 0.650000
+ {(warm+25)*tclk+21.0n} -0.560156
+ {(warm+26)*tclk+20.0n} -0.560156
+ {(warm+26)*tclk+21.0n} -0.650000
+ {(warm+27)*tclk+20.0n} -0.650000
+ {(warm+27)*tclk+21.0n} 0.560156
+ {(warm+28)*tclk+20.0n} 0.560156
+ {(warm+28)*tclk+21.0n} 0.700000
+ {(warm+29)*tclk+20.0n} 0.700000
+ {(warm+29)*tclk+21.0n} -0.560156
+ {(warm+30)*tclk+20.0n} -0.560156
+ {(warm+30)*tclk+21.0n} -0.700000
+ {(warm+31)*tclk+20.0n} -0.700000
+ {(warm+31)*tclk+21.0n} 0.560156
+ )
