# Yosys: the block's RTL onto grapl's cells through block/techmap.v, constants onto the kit's tie
# cell. Reads TOP, OUT and DEFINES (one -DNAME per drawn cell that stands behind a define).
yosys -import
set top $::env(TOP)
read_liberty -lib lib/grapl__tt_025C_0v50.lib
read_liberty -lib $::env(PLATFORM_LIB)
read_verilog {*}$::env(DEFINES) block/adders.v
# the generic cells stay whole until the techmap, which reads their STYLE
blackbox grapl_fa grapl_ha grapl_mux2
hierarchy -check -top $top
techmap -map block/techmap.v
hierarchy -check -top $top
flatten -noscopeinfo
opt_clean -purge
# every cell is now one of grapl's or a constant driver
select -assert-none t:grapl_* t:\$*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat
write_verilog -noattr -noexpr $::env(OUT)
