yosys -import

# abc hangs under a long TMPDIR when TERM is unset or dumb
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# The product's cycle into build/seq; a bench's shorter cycle where SEQ_CYCLE and SEQ_OUT say
set out build/seq
set cycle 500
if {[info exists ::env(SEQ_OUT)]} { set out $::env(SEQ_OUT) }
if {[info exists ::env(SEQ_CYCLE)]} { set cycle $::env(SEQ_CYCLE) }
file mkdir $out

# READ AND MAP
read_liberty -lib $liberty
read_slang -G CYCLE=$cycle rtl/skaref_seq.sv
hierarchy -check -top skaref_seq
synth -top skaref_seq -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# CLOCK BUFFER
# One buffer takes the slow bench edge for every flop. Fed directly, the flops' own
# clock inverters crowbar for the whole edge and let the counter race through.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK =sky130_fd_sc_hd__df*/w:CLK_N
clkbufmap -buf sky130_fd_sc_hd__clkbuf_1 X:A

hierarchy -top skaref_seq -purge_lib

# CHECK AND WRITE
check -assert -noinit
tee -o $out/skaref_seq.stat stat -liberty $liberty
write_json $out/skaref_seq.json
write_verilog -noattr $out/skaref_seq.v
