# The platform's grid (platforms/ihp-sg13g2/pdn.tcl) and a macro grid for the SRAM: the core's
# TopMetal2 stripes that cross the macro are joined to its Metal5 VDD/VSS straps by via stacks.
source $::env(PLATFORM_DIR)/pdn.tcl

define_pdn_grid -name {sram} -voltage_domains {CORE} -macro -cells {zalvo_sram_.*} \
  -halo {2.0 2.0 2.0 2.0} -grid_over_boundary
add_pdn_connect -grid {sram} -layers {Metal5 TopMetal2}
