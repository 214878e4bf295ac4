* The cells of bench detector
* pfd
.subckt pfd a b
.ends pfd
