# Cell bench stepping the loop filter's supply

With the band-switched loop filter, the cell bench at tt first gave a supply sensitivity of 1.347 against 1.255 with one plate (commit cbf075f), with every other figure of the bench within 1 %.

Cause: the bench had wired the filter's vdd to vdd_line, the supply that it steps by 2 %. The filter's band decode and the wells of its switches' PMOS devices then moved with the step and coupled it into vctrl, which the bench holds on the filter. In the IP the filter runs from vdd_loop.

Fix: the bench gives the filter its own loop supply. The same run then gave 1.258.
