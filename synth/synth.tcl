# Maps the sequencer onto the kit's stdcells: yosys -c synth/synth.tcl, from the project root.
yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth

# READ
# The clock gates, enable buffers and reset latches come from the cell file,
# so they are the kit cells named there and not what synthesis infers.
read_liberty -lib $liberty
read_slang rtl/tobra_tag_ctrl.sv synth/tobra_tag_cells.sv --top tobra_tag_ctrl

# MAP
# The phase keeps its binary encoding. One-hot recoding would add flops,
# which cost the idle leakage that the sequencer is budgeted on.
synth -top tobra_tag_ctrl -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# WRITE
tee -o $out/tobra_tag_ctrl.stat stat -liberty $liberty
write_verilog -noattr $out/tobra_tag_ctrl.v
write_json $out/tobra_tag_ctrl.json
