* bare capacitor without feedback
.subckt capnode N VSS
C1 N VSS 10f
.ends capnode

* twice the capacitance, for the least-charge search
.subckt capbig N VSS
C1 N VSS 20f
.ends capbig
