meas tran y0_{{key}} find v({{out}}) at={{t_before}}
meas tran y1_{{key}} find v({{out}}) at={{t_end}}
meas tran d_{{key}} trig v(in) val={{th_in}} cross=1 targ v({{out}}) val={{th_out}} cross=1
meas tran s_{{key}} trig v({{out}}) val={{sl_lo}} cross=1 targ v({{out}}) val={{sl_hi}} cross=1
echo "LUCOR {{key}} $&y0_{{key}} $&y1_{{key}} $&d_{{key}} $&s_{{key}}"
