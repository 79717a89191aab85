* a 2:1 edge, uniform light and a bright spot on pixel 27, 2 nA, hexagonal array
* Written by tools/hex_benches.py; edit that script rather than this file.
* KLU solves the 64-pixel array in half the time of the default solver, with the same figures.
.options klu

* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include hex_harness.spice

* STIMULUS
* edge at 0 degrees until 0.5 ms, uniform 2 nA until 1.1 ms, then the spot
VW0 w0 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW1 w1 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW2 w2 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW3 w3 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW4 w4 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW5 w5 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW6 w6 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW7 w7 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW8 w8 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW9 w9 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW10 w10 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW11 w11 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW12 w12 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW13 w13 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW14 w14 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW15 w15 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW16 w16 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW17 w17 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW18 w18 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW19 w19 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW20 w20 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW21 w21 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW22 w22 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW23 w23 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW24 w24 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW25 w25 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW26 w26 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW27 w27 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 3)
VW28 w28 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW29 w29 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW30 w30 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW31 w31 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW32 w32 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW33 w33 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW34 w34 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW35 w35 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW36 w36 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW37 w37 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW38 w38 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW39 w39 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW40 w40 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW41 w41 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW42 w42 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW43 w43 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW44 w44 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW45 w45 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW46 w46 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW47 w47 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW48 w48 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW49 w49 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW50 w50 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW51 w51 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW52 w52 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW53 w53 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW54 w54 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW55 w55 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW56 w56 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW57 w57 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW58 w58 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW59 w59 0 PWL(0 1.33333 0.0005 1.33333 0.000501 2 0.0011 2 0.001101 2)
VW60 w60 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW61 w61 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW62 w62 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)
VW63 w63 0 PWL(0 2.66667 0.0005 2.66667 0.000501 2 0.0011 2 0.001101 2)

* DIGITAL INPUTS
VPD pds 0 0
RPD pds pd 50

.control
set num_threads=1
foreach r 0 1 2 3
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save @m.xro{$r}.xsel{$j}.msky130_fd_pr__nfet_01v8[id] @m.xro{$r}.xdmp{$j}.msky130_fd_pr__nfet_01v8[id]
  end
end
tran 10u 1.7m
let k = 0
foreach r 0 1 2 3
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let out{$&k} = @m.xro{$r}.xsel{$j}.msky130_fd_pr__nfet_01v8[id] + @m.xro{$r}.xdmp{$j}.msky130_fd_pr__nfet_01v8[id]
    let k = k + 1
  end
end
let bright = (out20 + out36) / 2
let dim = (out27 + out43) / 2
write hex_spot.raw bright dim out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
+ out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31 out32
+ out33 out34 out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45 out46 out47 out48 out49 out50
+ out51 out52 out53 out54 out55 out56 out57 out58 out59 out60 out61 out62 out63
.endc
.end
