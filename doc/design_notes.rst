Design notes
============

Each design failure met on the way, with its cause and its fix, and the deck
and corner that showed it. Block by block, then the loop.

.. include:: design_notes/bias.rst
.. include:: design_notes/pfd.rst
.. include:: design_notes/cp.rst
.. include:: design_notes/sampler.rst
.. include:: design_notes/nonoverlap.rst
.. include:: design_notes/layout.rst
.. include:: design_notes/ring.rst
.. include:: design_notes/cml.rst
.. include:: design_notes/noise.rst
.. include:: design_notes/logic.rst
.. include:: design_notes/model.rst
.. include:: design_notes/loop.rst
.. include:: design_notes/benches.rst
.. include:: design_notes/cost.rst
