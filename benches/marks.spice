* Time step marks of the whole-modulator decks: a breakpoint every 0.5 ns from 79 to 90.5 ns
* into each cycle, from the ph1d fall, where the comparators decide, through their hold to the
* phr reset and its settling at every corner (ph2 rises 5 to 9 ns after the ph1 fall and phr
* 1.5 ns after it). Under the 5 ns step ceiling alone ngspice once took a 1.9 ns step through
* a hold and flipped a regenerated latch with nothing driving it. Each source carries no
* signal; only its four corners a period count. The decks that include it set num_threads=1.
Vmark0 mark0 0 pulse(0 0 79n 0.5n 0.5n 0.5n {period})
Rmark0 mark0 0 1meg
Vmark1 mark1 0 pulse(0 0 81n 0.5n 0.5n 0.5n {period})
Rmark1 mark1 0 1meg
Vmark2 mark2 0 pulse(0 0 83n 0.5n 0.5n 0.5n {period})
Rmark2 mark2 0 1meg
Vmark3 mark3 0 pulse(0 0 85n 0.5n 0.5n 0.5n {period})
Rmark3 mark3 0 1meg
Vmark4 mark4 0 pulse(0 0 87n 0.5n 0.5n 0.5n {period})
Rmark4 mark4 0 1meg
Vmark5 mark5 0 pulse(0 0 89n 0.5n 0.5n 0.5n {period})
Rmark5 mark5 0 1meg
