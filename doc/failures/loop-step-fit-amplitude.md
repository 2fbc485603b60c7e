# Step fit refused every correct DLL response

The first phase-step fit took the response to a reference phase step of Δ as e0 (1 - g)^n with e0 near Δ, as a PLL's phase error would be, and refused a fitted e0 under a quarter of the step. In a DLL the reference edge enters the line and the PFD's reference input together, so the PFD sees one period longer by Δ and D - T moves by only g Δ (about 3.4 ps for a 20 ps step at g = 0.17) before decaying as (1 - g)^n. Every correct response was therefore refused, and a response as large as the step, which a DLL never gives, would have passed.

The fit now models e(n) = b + A (1 - g)^(n - n0) after the step, with the baseline b and the remaining start transient c (1 - g)^n fitted over the cycles before it. It refuses a response whose A has the wrong sign, differs from g Δ by more than a factor of two, is under 1 ps or four rms residuals, or crosses the baseline by more than 10 % of A, and a fit whose rms residual passes 5 % of Δ or whose standard error of g passes 20 %. Note that with 0.2 ps of cycle-to-cycle scatter, seven cycles after a 20 ps step pin g to 20 % in fewer than half of 200 seeded synthetic cases at g = 0.17, which is one reason the short run started in lock steps by 100 ps.
