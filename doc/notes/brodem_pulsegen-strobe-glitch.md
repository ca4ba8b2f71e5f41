# Pulse generator: strobes glitch while the chain resets

Each strobe was the AND of one stage having fired and the next not yet, with pd low. When envd rose, a stage output fell while the next stage's output was precharged by it, and the two overlapped for a moment. At ff_hot, where the logic thresholds leave the widest overlap, capture glitched at the rise of envd and the data latch was opened with the comparator in reset.

Every strobe, and dump, is now also gated by window, a NOR of envd and pd. envd reaches window one gate before it starts to reset the chain, so no strobe can form while the chain resets. pd keeps window low, so releasing pd fires no strobe.
