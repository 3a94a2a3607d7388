* --- point {{point}}, edge {{edge}}: input transition {{slew}}, load {{load}}
* one transient from the DC operating point of the starting input level
{{alters}}
{{breaks}}
alter @vin[pulse] = [ {{v0}} {{v1}} {{td}} {{tramp}} {{tramp}} {{pw}} {{per}} ]
tran {{tstep}} {{tstop}}
{{measures}}
rusage time
destroy all
