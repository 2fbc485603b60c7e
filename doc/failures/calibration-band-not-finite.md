# Calibration: a band with a count that was not a number was kept

choose_band in the calibration package compared each band's distance from 128 with the best so far. A NaN count gives a NaN distance, and the comparison is then false, so the band was passed over without a word, and a NaN in the winning band silently handed the choice to another band. An infinite count behaved alike. choose_band now refuses a count that is not a finite number with a CalibrationError naming its band and section, whether or not that band overflowed.
