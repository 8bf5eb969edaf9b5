* Board of the LNA under test: ideal parts (bench only), the same at every corner.
* cc: input coupling; lg: gate inductor (pin g); ls: source degeneration (pin s);
* ld: drain tank to vdd (pin out); cd: extra tank C (none); co: output coupling, an
* L-match with ld that shows about 370 Ohm to the drain; iref: reference current into iref.
.param cc=10p lg=8n ls=0.75n ld=8.5n cd=0 co=0.6p iref=208u
