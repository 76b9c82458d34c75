* bare capacitor without feedback
.subckt capnode N VSS
C1 N VSS 10f
.ends capnode
