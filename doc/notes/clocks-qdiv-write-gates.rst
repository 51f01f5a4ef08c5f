Divider PMOS write gates swapped
================================

After the PMOS write stacks were added, the divider stayed with ``aq`` low and ``aqb`` at 0.47 to 1.03 V in the receiver and divider transient at every corner.
The PMOS that pulls ``aq`` up was gated by ``bqb``, the same data as the NMOS that pulls ``aqb`` down, so each write fought itself.
The PMOS on ``aq`` is now gated by ``bq`` and the one on ``aqb`` by ``bqb``, and the same run shows the divider counting with I leading Q by a quarter period at tt, ss_hot and ff_hot.
