magic
tech ihp-sg13g2
<< nwell >>
rect 0 0 200 200
rect 100 100 300 300
<< end >>
