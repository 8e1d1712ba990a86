* time-step breakpoints for benches that run clkgen

* psp103 has no newton limiting, so a step across a logic flip can diverge to nan
* and stop the run. breakpoints every 1 ns for 42 ns after each clock edge keep the
* steps short where the phase and strobe chains switch.
vbreak brk 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0
+ 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0
+ 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1 36n 0 37n 1 38n 0 39n 1 40n 0
+ 41n 1 42n 0 {tclk/2} 0) r=0
rbreak brk 0 1meg
