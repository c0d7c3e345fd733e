* resistor subcircuits written in the form of the kit's model library,
* with the kit's contact figures for rppd and rhigh
.subckt ptap1 1 2
.param R=262.8 w=0.78e-6 l=0.78e-6
R1 1 2 R=R
.ends ptap1

.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6
+lhead=0.86e-6
+rzspec=80e-6
+rz=rzspec/w
R1 1 2 r='1360*l/w+2*rz'
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+rzspec=35e-6
+rz=rzspec/w
R1 1 2 r='260*l/w+2*rz'
.ends rppd
