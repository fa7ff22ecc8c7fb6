Design notes
============

Each entry is a failure met while the converter was designed, with its cause and its fix. Figures name the run that showed them.

Ring current followed the supply
--------------------------------

The first whole-circuit ring_supply run (schematic, tt models, ``signoff sim signoff/ringadc.toml ring_supply --corner tt``) moved both rings by +12.9 % at -40 C and +9.0 % at 125 C when vdd stepped from 1.62 to 1.98 V, against a limit of 2 %. The ring alone, with its current held, moved by -0.16 %. A DC run of the front end at 27 C showed the ring current rising from 19.3 to 21.8 uA, each tail unit by 3.5 % and each sink unit by 5.4 %. The fold branch carries 10 uA out of 50 uA, so any relative error between the sinks and the tails reaches the ring multiplied by about five. The uncascoded tails and the bias copies whose drains follow vdd were the cause.

Start-up bench too short for the slowest ring
----------------------------------------------

The first ring_startup run judged settling from the last five periods of a 150 ns record. At 0.6 V input ring A runs near 22 MHz, so the record held too few periods and the post script stopped with an error. The record was lengthened to 500 ns after enable and settling is judged against the mean of the last three periods.
