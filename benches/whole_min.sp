* whole_min: the whole sequence of the whole bench with the logic at its routed minimum output delay

.include $ROOT/benches/whole_sequence.inc
.param t_logic={t_logic_min}

.end
