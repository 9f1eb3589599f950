# Pump bench: the gm deck reads a false solution at ff

In `make porting` (doc/porting_run.txt, schematic) the form with LVT amplifier inputs printed `gm_id_up = 0.9984` at ff, against 24.29 for the present cells. The gm deck holds `cp_core` alone with its gates on sources, so that form does not change it. Its only difference from the present cells' deck is the source gate, 0.424133505 V against 0.424134129 V, and its DC sweep gave 2.67 nA through the up source at all three gate steps (`gm_up.txt` in `build/signoff/porting_inputs_ff/spec/pump/ff`).

Scratch copies of the present cells' ff gm deck (`build/gmcheck`, not kept) show that the deck and not the form is at fault:

| Run, present cells at ff | Up current |
|---|---|
| the bench's DC sweep at 0.424134129 V | 103.5 uA |
| the same sweep at 0.424133505 V | 2.67 nA |
| `op` at 0.424133505 V | 103.6 uA |

In the 2.67 nA sweep the inner nodes of the up stack sit between 0.71 and 0.46 V with `sp` at 0.35 V. The device next to vdd then has 0.31 V of gate drive and 29 mV across it, while the device at `sp` has 35 mV of gate drive. That is not a solution of the circuit, because the device next to vdd would carry far more than 2.67 nA. The sweep ends on it without a warning, so the log check passes it.

Fix: the pump bench now checks that the gm deck's middle point carries the current of its own DC sweep at 0.35 V, within 1%, and fails where it does not, so a false solution stops the bench instead of giving a figure. The check runs in the pump bench at every corner. Why the DC sweep lands on a false solution for a gate 0.6 uV away was not traced.
