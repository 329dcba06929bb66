jestx finger_parameters: one switch finger and one cascode finger as the schematic and the extraction write them

* SOURCES
* Each finger sits alone at 50 mV, its gate at the supply or at the cascode's bias.
vgate gate 0 {vdd}
vcg cg 0 1.745
vsw_sch sw_sch 0 0.05
vsw_ext sw_ext 0 0.05
vsw_bare sw_bare 0 0.05
vcas_sch cas_sch 0 0.05
vcas_ext cas_ext 0 0.05
vcas_bare cas_bare 0 0.05

* SWITCH FINGER, 5 UM
* As xschem writes it, with the symbol's nrd and nrs; as Magic extracts it; and the
* schematic's line without nrd and nrs.
xsw_sch sw_sch gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xsw_ext sw_ext gate 0 0 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
xsw_bare sw_bare gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 sa=0 sb=0 sd=0

* CASCODE FINGER, 10 UM
xcas_sch cas_sch cg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xcas_ext cas_ext cg 0 0 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
xcas_bare cas_bare cg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=0 sb=0 sd=0

.control
set num_threads=1
op

* ON-RESISTANCE OF EACH FINGER, AND OF THE 45 AND 70 FINGERS IN PARALLEL
let sw_sch = -0.05 / i(vsw_sch)
let sw_ext = -0.05 / i(vsw_ext)
let sw_bare = -0.05 / i(vsw_bare)
let cas_sch = -0.05 / i(vcas_sch)
let cas_ext = -0.05 / i(vcas_ext)
let cas_bare = -0.05 / i(vcas_bare)
let stack_sch = sw_sch / 45 + cas_sch / 70
let stack_ext = sw_ext / 45 + cas_ext / 70
let stack_bare = sw_bare / 45 + cas_bare / 70
echo "switch_finger_schematic_ohm = $&sw_sch"
echo "switch_finger_extracted_ohm = $&sw_ext"
echo "switch_finger_no_nrd_ohm = $&sw_bare"
echo "cascode_finger_schematic_ohm = $&cas_sch"
echo "cascode_finger_extracted_ohm = $&cas_ext"
echo "cascode_finger_no_nrd_ohm = $&cas_bare"
echo "stack_schematic_ohm = $&stack_sch"
echo "stack_extracted_ohm = $&stack_ext"
echo "stack_no_nrd_ohm = $&stack_bare"
.endc

.end
