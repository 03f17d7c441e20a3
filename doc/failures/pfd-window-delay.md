# PFD slip threshold outside its aim

Five window inverters at L = 0.5 um gave a slip threshold of 720 to 730 ps at tt in the sweep deck, above the 0.7 ns limit of the lock window. Channel lengths of 0.35, 0.42 and 0.41 um gave 386, 527 and 506 ps, and 0.41 um reached 673 ps at ss_hot, too close to 0.7 ns. L = 0.4 um was kept (485 ps at tt), which leaves a similar margin at ss_hot and ff_cold.
