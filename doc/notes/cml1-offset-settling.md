# CML1 input offset after the input ramp

With 1.5 ns of settling before the measurement window, the mean differential at the CML1 inputs read 0.75 mV at typical and 1.6 GHz, above the 0.3 mV project row. Cycle by cycle it fell from 3.4 mV to 0.17 mV with a time constant of about 0.6 ns, so the offset is a start-up transient of the followers after the 1 ns amplitude ramp, not a standing offset. The quad testbench now settles for 4 ns before its four measured cycles, which brings the transient below 0.02 mV and costs about 5 s of CPU time per run.
