set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/synth

# ELABORATE
yosys read_liberty -lib $liberty
yosys read_slang rtl/scpa_decoder.sv --top scpa_decoder
yosys hierarchy -check -top scpa_decoder
yosys synth -top scpa_decoder -flatten

# MAP TO SKY130_FD_SC_HD
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# CLEAN UP FOR THE SPICE CONVERTER
# The converter reads cell instances only. Hiding the thermometer name drops its alias of code[4],
# and any output still aliasing another net gets a buffer.
yosys rename -hide w:thermometer
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys check -assert

# WRITE
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/synth/scpa_decoder.v
