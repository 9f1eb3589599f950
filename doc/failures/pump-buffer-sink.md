# Pump: replica buffer ran out of sink current at ss

While only the down switch is on, the whole up-source current lands on the replica node and cp_buf must sink it. The first buffer idled at 140 uA. At ss the pump current is 113 uA, and with dn held on the replica node rose 28 mV above vctrl at 0.25 V and 15 mV at 0.45 V because the output PMOS had almost turned off.

The output stage now idles at 180 uA (36-fin sink on nbias, 288-fin SLVT PMOS at the load density), which costs about 28 uW at tt. With dn held at ss the replica node now sits 9 mV above vctrl at 0.25 V and 8 mV at 0.45 V. At lock both switches are off and the bench reads under 0.5 mV at every corner.
