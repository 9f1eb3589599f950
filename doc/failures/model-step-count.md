# Model runs: a long run's step count was not read

The first 100 us temperature ramp of `make logic-outside` ran to its end but was reported as failed with "no step count". Past a million steps, ngspice echoes the count in exponent form (4.91441E+06), and the reader took digits only. It now reads either form, and the count is rounded to a whole step.
