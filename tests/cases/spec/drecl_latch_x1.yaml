# drecl_latch_x1: a latch as the library states it, for the stage-list cases
name: drecl_latch_x1
topology: latch
supply_v: 3.3
stack_levels: 2
tail_ma: 1.0
load:
  resistor: rppd
  swing_mv: 300
emitter_follower:
  enabled: false
  current_ma: 1.0
npn_nx:
  tail: 1
  pair: 1
  follower: 1
hardening:
  ring: required
  pair_spacing_um: 2.5
  storage_spacing_um: 4.0
  orientation: required
