* REFERENCE SENSE
* A copy of the bias block's reference mirror MP2 carries Iref into Vsense. Its gate, source and drain follow
* xdut.pbias, vdd and xdut.nb1 through ideal buffers, so the copy neither loads pbias nor draws from the supply,
* and a bench of the drawn bias reads the reference without a device current of the extraction.
Esg sg 0 xdut.pbias 0 1
Ess ss 0 vdd 0 1
Esd sd 0 xdut.nb1 0 1
Vsense sense sd 0
Xsense sense sg ss ss sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
