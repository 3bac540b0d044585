# The flow's reference-SDC step recreates CLK with its period alone, which drops the 4.5 ns high phase
# for every later step. Our SDC is read again, under a name of our own because SDC_FILE is unset by now.
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
