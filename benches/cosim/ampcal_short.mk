# Short timing parameters of ditmo_ampcal for the transistor benches, for a 250 MHz clock in the
# deck (4 ns a cycle): 4 ns off, 40 ns at full code, steps of 20 ns (12 ns from a code change to
# the sat_ok sample), done 148 ns after the first edge that sees start_i high (168 ns when only
# code 0 passes); the flag after 4 low cycles. d_cosim cannot pass parameters, so they are
# compiled in. Read by benches/cosim/Makefile and tb/Makefile, so the logic tests run the build
# the decks load.
AMPCAL_SHORT := -Pditmo_ampcal.OFF_WAIT=1 -Pditmo_ampcal.START_WAIT=10 \
                -Pditmo_ampcal.STEP_WAIT=3 -Pditmo_ampcal.SAT_LOW_CYCLES=4
AMPCAL_SHORT_T_CLK_NS := 4
