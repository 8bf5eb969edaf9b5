* board: ideal parts as .param values (bench only)
.param cc=10p lg=8n ls=0.75n ld=8.5n cd=0 co=0.6p iref=208u

