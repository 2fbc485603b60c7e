# Section skewed by 12 % is not flagged

The logic case that makes section 2 12 % slower (Plant.skew_section(2, 0.12)) expects section 2 in sect_fail. In the model fitted at tt the trim moves a ring count of 133 from 108 at code 0 to 151 at code 15, about -19 % to +14 % in frequency, so code 12 or 13 brings section 2 back to the target and it passes. The same coarse step of about 3 counts leaves sections 0, 1 and 3 more than two counts from the target, and those are flagged instead. The logic agrees with model.calibrate on the counts it read. The cause is the trim legs, which step 2 to 3 % where the plan asks for 0.8 % over ±6 %. A skew of 25 % is flagged as it should be.
