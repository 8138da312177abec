magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 400 800
<< poly >>
rect 400 0 800 800
rect 1200 0 1600 800
<< metal1 >>
rect 800 0 1600 800
<< end >>
