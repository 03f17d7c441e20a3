# Bias core left weak inversion

The first core ran 2 uA through a W/L = 20 nfet pair, and the bias DC deck gave 9.8 uA per consumer unit at tt
instead of the 8 uA the formula predicted, because the diode device sat near moderate inversion and the current
no longer followed Vt ln(K)/R. The core now runs 1 uA through W/L = 40 (K = 8 copies of W/L = 40 on the resistor
side), and the resistor was trimmed to ten segments of the filter width.
