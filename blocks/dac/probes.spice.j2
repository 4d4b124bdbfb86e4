.subckt source_probe d g s b
xdevice d g s b {{ source.model }} w={{ source.w | number }} l={{ source.l | number }}
.ends source_probe
.subckt cascode_probe d g s b
xdevice d g s b {{ cascode.model }} w={{ cascode.w | number }} l={{ cascode.l | number }}
.ends cascode_probe
