magic
tech ihp-sg13g2
<< nwell >>
rect 0 0 200
<< end >>
