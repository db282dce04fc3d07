# bad: group plate names a port PLATE_MINSU that extracted.spice lacks (misspelled PLATE_MINUS)
sensitivity:
  benches:
    tb_tiny: {conditions: {corner: [ss]}, figures: {iout: D01}}
  groups:
    vss: {what: VSS return, nets: [VSS]}
    out: {what: output rail, nets: [OUT]}
    plate: {what: the plate strap, ports: [PLATE_MINSU]}
    supply: {what: the centre tap CT (kpex joins it with VDD as CT|VDD), nets: [CT]}
    internal: {what: unlabelled nets, nets: ["$*"]}
    tail: {what: emitter, nets: [Q1_E]}
  variants:
    - {name: vss_out_r, what: VSS + output, short_r: [vss, out]}
