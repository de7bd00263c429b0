# rtl: the amplitude calibration's bench model chattered at the wrong time

- Seen: tb/test_ampcal.py, `test_backoff`, failed at pass limit 14: it read 14 and 13 where 13 and
  12 were expected.
- Cause: the bench's saturation-detector model started its random start-up chatter on any change to
  code 15, including the search's own trial of 15, so a trial read a chattering sat_ok.
- Fix: the model chatters only after vco_en falls (a real start-up), not on a trial code.
- Run that shows it: `make -C tb` (ampcal bench, 12 passed after the fix).
