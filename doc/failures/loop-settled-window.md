# Settling test passed a drifting window

The settling test accepted a window whose values stayed within 20 ps of their mean and whose straight-line rise was under 10 ps. A window of 16 cycles drifting by 0.6 ps a cycle passed it, although D - T was still moving by several picoseconds, so a static error taken there had the wrong size and could have the wrong sign.

The test now accepts a window of at least eight cycles only when every value is within 5 ps of the mean and the fitted slope is at most 0.5 ps a cycle. The loop bench takes the static error of the whole run with these bounds.
