Guard-ring contacts on two sides of one device
==============================================

The first bias layout had 216 mcon width and spacing errors in Magic's full
DRC, all at guard-ring corners, on every device generated with contacts on
two ring sides (``viagl 100`` with ``viagb 100`` or ``viagt 100``).

Cause. The kit's generator draws each side's contacts and metal1 on its own,
and the two rows of mcon overlap at the corner into cuts of illegal size and
spacing.

Fix. Each bias device has ring contacts on its supply side only, and its
source strap runs in metal1 down to that side, 0.39 um clear of the gate
contact. The trim DAC's dummies have contacts on two opposite sides, which
never meet.
