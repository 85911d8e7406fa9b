# Planted tap fault that no longer applied

The planted fault of the macro's configuration, a patch that swapped the polyphase taps of buffers 0 and 1 in `spice/quadclk.spice`, no longer applied once the buffers gained their correction ports, because its context lines named the old instance lines. With the buffers moved into the drawn core a schematic swap would not reach the extracted netlist either. The macro's fault now swaps the first-pair outputs of buffers 0 and 1 into the middle pairs (`swapped_outputs`), which the `function_typical` row must catch, and the tap swap became the layout fault of the core's own configuration, where LVS catches it.
