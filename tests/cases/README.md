# Test cases

Inputs that the project's tests read. Each was generated for these tests by tests/make_cases.py, which writes them all again when run.

| File | Content | Expected |
|---|---|---|
| bits_third.txt | wrdata table, 20 us of a 1.2 V bitstream high in one cycle of three | mean -1/3 over cycles 0 to 17 |
| bits_truncated.txt | the same record cut at 10 us | reading 18 bits fails |
| bits_garbled.txt | one good row and one unreadable row | reading fails |
| trim_log.txt | an ngspice log with the trim figures | values read back exactly |
| trim_log_garbled.txt | the same log with the residual line damaged | reading fails |
| modulator_run/ | run.log, bits.txt and states.txt of a modulator run: 12 bits from 3 us, high in three cycles of four, with BS changing 0.505 us into each cycle; hold B a staircase whose step at each cycle boundary is 0.025 - 0.05 d | sinc3 word and balanced mean 0.5, gain error 0% at 25 mV, hold swing 0.238 V (a 0.25 V sine on hold A sampled at 0.1 us) and OTA swing 0.4 V |
