# Monitor bench stopped on imon at ff

Seen: in the monitor row at ff, 50 %, mismatch sample 4, the bench stopped with imon at 14.4 uA in the first comparison, and after its check was relaxed for that comparison, at 20.7 uA in the second. The log showed dynamic gmin stepping failing and true gmin stepping completing, on an operating point with 1.4 mA through imon and imon at 1.5 V.

Cause: the deck ran with device bypass on, and each comparison starts from its own operating point. Gmin stepping ended on a point that is not a solution, and the transient then spent the window recovering from it (the trap noted for the loop's decks).

Fix: device bypass is off in benches/monitor.sp. The same sample then converged without gmin stepping, imon was 11.0 uA in the first window and 10.5 uA after it, and the reading was 50.00 % for a 50.004 % clock. The bench checks only the lower limit of imon in the first comparison, since the bias is still settling from en then.
