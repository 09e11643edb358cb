"""opphase's Python: the loop's design equations, the measurements that the benches' scripts make, and the MPD decoder."""
