"""The first-generation row (H 5.04 um) and its column engine, kept for the retractile-cascade
cells of issue 17 (gilt_ramp/cells GEN1) and the adder built from them.

  template.py   the first-generation row template (every number of that row, stated once)
  devices.py    its Magic devices (build/devices_gen1)
  layout.py     the column engine (RowCell: PassGate / Clamp / RailStrap / Jumper columns,
                Metal3 overflow routing in the middle channel)

The library's own cells use the compact engine (gilt_ramp/compact.py) on gilt_ramp/template.py.
The retractile XOR2 and MAJ3 repeat gate signals on columns that are not neighbours, which the
compact engine does not draw yet; their descriptions (gilt_ramp/netdesc.py) are kept apart from
this engine so they can be redrawn when it does.
"""
