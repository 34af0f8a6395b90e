yosys -import

set liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

read_liberty -lib $liberty
read_slang rtl/nosval_trim_reg.sv
hierarchy -check -top nosval_trim_reg
synth -top nosval_trim_reg -flatten

# reset flops to dfrtp, set flops to dfstp
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
tee -o build/nosval_trim_reg.stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec build/nosval_trim_reg.v
