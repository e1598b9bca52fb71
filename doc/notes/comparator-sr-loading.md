# Comparator latch outputs loaded by the SR latch

The first version drove the NAND SR latch straight from the latch outputs Q1 and Q2. The held state of the SR latch loaded Q1 and Q2 unequally, and the latch then followed its previous decision against several millivolts at its inputs. Each latch output now drives one equal inverter, and the inverters drive a NOR SR latch, so the load on Q1 and Q2 is the same whatever the held state.
