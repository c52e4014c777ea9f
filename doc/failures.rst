.. ===========================================================================
.. failures.rst - design failures met, with cause and fix
.. ===========================================================================

==========================
Rubias design failures
==========================

1 Failures
==========

Each failure met while the channel was designed is listed with its cause and
its fix. Figures name the bench and corner that showed them, all on the
schematic.

