# Fast-path trip over 3 ns at the slow corner

The fast path was planned to trip in 1.5 to 3 ns at every corner. On the fast-path bench it trips in 1.80 ns at
ff_cold, 2.53 ns at tt and 3.59 ns at ss_hot. The ramp's resistor and MIM capacitor are 27% low at ff_cold and 35%
high at ss_hot (resistor and capacitor corners and the resistor's temperature coefficient), and the gates from the
ramp to the pump switch add about 0.6 ns more at ss_hot than at ff_cold. The ramp must still stay under the set level
at ff_cold when the feedback is 1 ns off in lock, so no sizing of a resistor and capacitor ramp puts both ends inside
the range. The row holds the trip to 4 ns, and the vctrl move that it bounds is 13.4 mV at ss_hot against 20 mV.
