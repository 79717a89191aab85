# LEF ABSTRACT
# Run by the Makefile from the project's root: magic -dnull -noconsole -rcfile <kit magicrc> layout/newlume_lef.tcl
gds read build/gds/newlume.gds
load newlume
select top cell
port makeall

# PIN USE AND DIRECTION
foreach name {VDD} { port $name use power; port $name class inout }
foreach name {VSS} { port $name use ground; port $name class inout }
foreach name {PD CLK RST_N DG0 DG1 DH0 DH1} { port $name class input }
foreach name {FRAME} { port $name class output }
foreach name {IOUT} { port $name class output }
foreach name {CL HL CR HR} { port $name class inout }

file mkdir build/lef
lef write build/lef/newlume.lef -hide
quit -noprompt
