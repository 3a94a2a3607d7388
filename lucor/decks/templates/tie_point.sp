* --- point {{key}}: load {{load}}
alter cload {{cload}}
tran {{tstep}} {{tstop}}
meas tran y1_{{key}} find v(out) at={{t_end}}
meas tran s1_{{key}} trig v(out) val={{sl_from}} cross=1 targ v(out) val={{sl_to}} cross=1
echo "LUCOR {{key}} $&y1_{{key}} $&s1_{{key}}"
rusage time
destroy all
