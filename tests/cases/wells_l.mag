magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 2000 400
rect 0 400 400 1200
rect 3000 0 3400 400
<< metal1 >>
rect 0 0 100 100
<< end >>
