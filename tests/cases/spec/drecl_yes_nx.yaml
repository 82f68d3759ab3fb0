# ------------------------------------------------------------------------------
# drecl_yes_nx.yaml : YAML boolean for an Nx
# ------------------------------------------------------------------------------
name: drecl_yes_nx
topology: buffer
supply_v: 3.3
stack_levels: 1
tail_ma: 1.0
load:
  resistor: rppd
  swing_mv: 300
emitter_follower:
  enabled: false
  current_ma: 1.0
npn_nx:
  tail: yes
  pair: 1
  follower: 1
hardening:
  ring: required
  pair_spacing_um: 2.5
  storage_spacing_um: 4.0
  orientation: required
