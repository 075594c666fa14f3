* 32-level sweep on the centre of each code, written by scripts/levels.py
* level k is sampled on clk falling edge warm+k+1
vlevel level 0 pwl(
+ 0 0
+ {(warm-5)*tclk+20.0n} 0.000000
+ {(warm-5)*tclk+21.0n} -0.550000
+ {(warm-4)*tclk+20.0n} -0.550000
+ {(warm-4)*tclk+21.0n} 0.470000
+ {(warm-3)*tclk+20.0n} 0.470000
+ {(warm-3)*tclk+21.0n} -0.310000
+ {(warm-2)*tclk+20.0n} -0.310000
+ {(warm-2)*tclk+21.0n} 0.220000
+ {(warm-1)*tclk+20.0n} 0.220000
+ {(warm-1)*tclk+21.0n} -0.080000
+ {(warm+0)*tclk+20.0n} -0.080000
+ {(warm+0)*tclk+21.0n} -0.597656
+ {(warm+1)*tclk+20.0n} -0.597656
+ {(warm+1)*tclk+21.0n} -0.560156
+ {(warm+2)*tclk+20.0n} -0.560156
+ {(warm+2)*tclk+21.0n} -0.522656
+ {(warm+3)*tclk+20.0n} -0.522656
+ {(warm+3)*tclk+21.0n} -0.480469
+ {(warm+4)*tclk+20.0n} -0.480469
+ {(warm+4)*tclk+21.0n} -0.442969
+ {(warm+5)*tclk+20.0n} -0.442969
+ {(warm+5)*tclk+21.0n} -0.405469
+ {(warm+6)*tclk+20.0n} -0.405469
+ {(warm+6)*tclk+21.0n} -0.367969
+ {(warm+7)*tclk+20.0n} -0.367969
+ {(warm+7)*tclk+21.0n} -0.325781
+ {(warm+8)*tclk+20.0n} -0.325781
+ {(warm+8)*tclk+21.0n} -0.288281
+ {(warm+9)*tclk+20.0n} -0.288281
+ {(warm+9)*tclk+21.0n} -0.250781
+ {(warm+10)*tclk+20.0n} -0.250781
+ {(warm+10)*tclk+21.0n} -0.213281
+ {(warm+11)*tclk+20.0n} -0.213281
+ {(warm+11)*tclk+21.0n} -0.175781
+ {(warm+12)*tclk+20.0n} -0.175781
+ {(warm+12)*tclk+21.0n} -0.133594
+ {(warm+13)*tclk+20.0n} -0.133594
+ {(warm+13)*tclk+21.0n} -0.096094
+ {(warm+14)*tclk+20.0n} -0.096094
+ {(warm+14)*tclk+21.0n} -0.058594
+ {(warm+15)*tclk+20.0n} -0.058594
+ {(warm+15)*tclk+21.0n} -0.021094
+ {(warm+16)*tclk+20.0n} -0.021094
+ {(warm+16)*tclk+21.0n} 0.021094
+ {(warm+17)*tclk+20.0n} 0.021094
+ {(warm+17)*tclk+21.0n} 0.058594
+ {(warm+18)*tclk+20.0n} 0.058594
+ {(warm+18)*tclk+21.0n} 0.096094
+ {(warm+19)*tclk+20.0n} 0.096094
+ {(warm+19)*tclk+21.0n} 0.133594
+ {(warm+20)*tclk+20.0n} 0.133594
+ {(warm+20)*tclk+21.0n} 0.175781
+ {(warm+21)*tclk+20.0n} 0.175781
+ {(warm+21)*tclk+21.0n} 0.213281
+ {(warm+22)*tclk+20.0n} 0.213281
+ {(warm+22)*tclk+21.0n} 0.250781
+ {(warm+23)*tclk+20.0n} 0.250781
+ {(warm+23)*tclk+21.0n} 0.288281
+ {(warm+24)*tclk+20.0n} 0.288281
+ {(warm+24)*tclk+21.0n} 0.325781
+ {(warm+25)*tclk+20.0n} 0.325781
+ {(warm+25)*tclk+21.0n} 0.367969
+ {(warm+26)*tclk+20.0n} 0.367969
+ {(warm+26)*tclk+21.0n} 0.405469
+ {(warm+27)*tclk+20.0n} 0.405469
+ {(warm+27)*tclk+21.0n} 0.442969
+ {(warm+28)*tclk+20.0n} 0.442969
+ {(warm+28)*tclk+21.0n} 0.480469
+ {(warm+29)*tclk+20.0n} 0.480469
+ {(warm+29)*tclk+21.0n} 0.522656
+ {(warm+30)*tclk+20.0n} 0.522656
+ {(warm+30)*tclk+21.0n} 0.560156
+ {(warm+31)*tclk+20.0n} 0.560156
+ {(warm+31)*tclk+21.0n} 0.597656
+ {(warm+32)*tclk+20.0n} 0.597656
+ {(warm+32)*tclk+21.0n} 0.530000
+ {(warm+33)*tclk+20.0n} 0.530000
+ {(warm+33)*tclk+21.0n} -0.420000
+ {(warm+34)*tclk+20.0n} -0.420000
+ {(warm+34)*tclk+21.0n} 0.330000
+ {(warm+35)*tclk+20.0n} 0.330000
+ {(warm+35)*tclk+21.0n} -0.190000
+ )
