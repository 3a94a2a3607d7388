* --- state {{key}}: {{label}}
{{alters}}

echo "LUCOR {{key}} {{probes}}"
rusage time
destroy all
