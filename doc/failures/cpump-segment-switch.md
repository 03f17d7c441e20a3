# Segment switches too weak slow and cold

The segment fingers reach the segment diode through nfet switches, whose source sits on that diode's gate voltage,
0.69 V at tt and 0.72 V at ss, −40 °C, 1.71 V. With minimum switches (W = 0.42 µm) the pump bench at that
crossing found code 8 only 1% above code 7 and code 15 34% below nominal, because the switch of the icp3 finger, with
its threshold raised by the body effect, hardly conducted. The four segment switches are now 4 µm wide. The static
deck at the crossing then gave a monotonic code with a steady 8% to 10% shortfall on every code, whose cause has not
been traced yet; feeding the pump from ibn instead of ibp did not change it. The base finger of the fine step was
then made 1.8% wider, which centres the spread: 8.8% worst at that crossing and 7.8% at ff, 125 °C, 1.89 V.
