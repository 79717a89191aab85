* wake-up of the hexagonal array from power-down release, 2:1 edge at 200 pA mean
* Written by tools/hex_benches.py; edit that script rather than this file.
* KLU solves the 64-pixel array in half the time of the default solver, with the same figures.
.options klu

* SUPPLIES
VSUP vdd 0 {vdd}

* DUT
.include hex_harness.spice

* STIMULUS
VW0 w0 0 0.133333
VW1 w1 0 0.133333
VW2 w2 0 0.133333
VW3 w3 0 0.133333
VW4 w4 0 0.266667
VW5 w5 0 0.266667
VW6 w6 0 0.266667
VW7 w7 0 0.266667
VW8 w8 0 0.133333
VW9 w9 0 0.133333
VW10 w10 0 0.133333
VW11 w11 0 0.133333
VW12 w12 0 0.266667
VW13 w13 0 0.266667
VW14 w14 0 0.266667
VW15 w15 0 0.266667
VW16 w16 0 0.133333
VW17 w17 0 0.133333
VW18 w18 0 0.133333
VW19 w19 0 0.133333
VW20 w20 0 0.266667
VW21 w21 0 0.266667
VW22 w22 0 0.266667
VW23 w23 0 0.266667
VW24 w24 0 0.133333
VW25 w25 0 0.133333
VW26 w26 0 0.133333
VW27 w27 0 0.133333
VW28 w28 0 0.266667
VW29 w29 0 0.266667
VW30 w30 0 0.266667
VW31 w31 0 0.266667
VW32 w32 0 0.133333
VW33 w33 0 0.133333
VW34 w34 0 0.133333
VW35 w35 0 0.133333
VW36 w36 0 0.266667
VW37 w37 0 0.266667
VW38 w38 0 0.266667
VW39 w39 0 0.266667
VW40 w40 0 0.133333
VW41 w41 0 0.133333
VW42 w42 0 0.133333
VW43 w43 0 0.133333
VW44 w44 0 0.266667
VW45 w45 0 0.266667
VW46 w46 0 0.266667
VW47 w47 0 0.266667
VW48 w48 0 0.133333
VW49 w49 0 0.133333
VW50 w50 0 0.133333
VW51 w51 0 0.133333
VW52 w52 0 0.266667
VW53 w53 0 0.266667
VW54 w54 0 0.266667
VW55 w55 0 0.266667
VW56 w56 0 0.133333
VW57 w57 0 0.133333
VW58 w58 0 0.133333
VW59 w59 0 0.133333
VW60 w60 0 0.266667
VW61 w61 0 0.266667
VW62 w62 0 0.266667
VW63 w63 0 0.266667

* DIGITAL INPUTS
* power-down released at 0.2 ms
VPD pds 0 PWL(0 {vdd} 0.2m {vdd} 0.200005m 0)
RPD pds pd 50

.control
set num_threads=1
foreach r 0 1 2 3
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save @m.xro{$r}.xsel{$j}.msky130_fd_pr__nfet_01v8[id] @m.xro{$r}.xdmp{$j}.msky130_fd_pr__nfet_01v8[id]
  end
end
tran 5u 2.2m
let k = 0
foreach r 0 1 2 3
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let out{$&k} = @m.xro{$r}.xsel{$j}.msky130_fd_pr__nfet_01v8[id] + @m.xro{$r}.xdmp{$j}.msky130_fd_pr__nfet_01v8[id]
    let k = k + 1
  end
end
write hex_wake.raw out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16
+ out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31 out32 out33 out34
+ out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45 out46 out47 out48 out49 out50 out51 out52
+ out53 out54 out55 out56 out57 out58 out59 out60 out61 out62 out63
.endc
.end
