Sequencer core too narrow for the power grid
============================================

The first flow run, with ``CORE_UTILIZATION = 40``, stopped in the floorplan at ``pdn.tcl`` with PDN-0185: the core was 51.36 um wide, and the platform's TopMetal1 straps need 13.6 um of offset and 40 um of strap width. The platform's grid is fixed for every design on it, so the core of seq is now set by ``DIE_AREA`` and ``CORE_AREA`` to about 60 um square, and the cells fill 34 % of it. Measured by running ``bash flow/run.sh``.
