Crossings record failing a bench that met its rows
==================================================

``make crossings`` marked ``func`` failed at all four crossings while every row that reads it was met
(``results/crossings.txt`` before the fix, schematic channel, extracted core).

Cause
  ``signoff sim`` shows the first figures of a long list and ends the line with "and N more". The
  record's parser took a line as figures only when every part was ``name=value``, so ``func``'s line,
  with 34 figures, read as a failure message.

Fix
  The parser takes the figures shown before "and N more" and adds a note that N more are in the run
  folder; a line of any other form still reads as a failure (unit tests with a counted rest and with
  garbled counts). ``make crossings`` then recorded every block as met at every crossing.
