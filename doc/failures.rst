.. ============================================================================
.. failures.rst    design failures met and their fixes
.. ============================================================================

Bidrel design failures
======================

Each failure met while the blocks were designed is kept below with its cause and
its fix. The runs named are single-corner runs of ``signoff sim`` on the
schematic unless stated otherwise.

