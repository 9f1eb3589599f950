# Divider window moved too close to the ph1 edge

The divider window `win` gates ph1 as well as ph0, so it must change after ph1 has fallen (T/8 after ph0 falls) and before ph0 rises again (T/2). Over 3.2 to 4.8 GHz that leaves 39 to 104 ps after the falling edge of the divider clock.

The first window used four long-channel inverters after the falling-edge flop. It moved 39 ps after the falling edge at ff and 80 ps at ss, which left no margin at ff and 3.2 GHz, where ph1 is still high until 39 ps. Lengthening the chain would have pushed ss past T/2 at 4.8 GHz, because the chain spread by a factor of two between the corners.

We replaced two of the inverters with ideal resistors (16 kohm) into four-fin MOS gate loads. The delay is now 45 ps at ff, 62 ps at tt and 91 ps at ss with the tap buffer in front, which leaves 6 ps at ff and 3.2 GHz and 14 ps at ss and 4.8 GHz. The ff margin is still the smaller one, and a short ph1 runt ahead of the true fbd edge is the effect if it is lost.

The chain was later removed. With every wire doubled it grew past ph0's low time at ss, and the window is now retimed on the falling edge of tap1 instead, which scales with the period (see "Divider window late at ss with doubled wire").
