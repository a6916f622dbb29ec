rtl/poise_regs_pkg.sv
rtl/mash111.sv
rtl/lockdet.sv
rtl/ramp.sv
rtl/trim.sv
rtl/cal.sv
rtl/regs.sv
rtl/seq.sv
rtl/poise_logic.sv
