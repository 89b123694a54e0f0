.include cells/bandgap.spice
.include cells/clkbuf.spice
.include cells/sampler.spice
.include cells/if_stage.spice
.include cells/if_stage_hp.spice
.include cells/envdet.spice
.include cells/bbamp.spice
.include cells/comparator.spice
.include cells/petwake.spice
