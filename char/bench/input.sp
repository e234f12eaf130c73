v_@PIN@ n_@PIN@ 0 pwl(@PWL@)
