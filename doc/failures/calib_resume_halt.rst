calib: the halt of a resumed transient was read as a failure
============================================================

Once the loop deck cut the noise by stopping at 1.5 us, altering the source and resuming, the
search's own stop on done ended the resumed run with "doAnalyses: pause requested" and "simulation
interrupted", not the "tran simulation interrupted" of a first halt. The log check took that for a
failed simulation, so ``signoff sim`` of calib at fast (extracted core) gave no figure although the
search had kept code 21 with done.

The check now takes either message, and only right after a met stop condition. A unit test holds the
resumed case.
