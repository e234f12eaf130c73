c_@PIN@ n_@PIN@ 0 @CLOAD@
