Simulator traps met by the real-number model
============================================

Three constructs of the first model, and two of its testbench's plan reader, behaved differently in Icarus 13 and Verilator 5.046.

- A ``case`` on a ``string`` compiles in Icarus (``-g2012``) but never matches. The parameter reader stopped with "lacks parameters" and a stream of ``%cmp/u operand width mismatch`` errors from vvp. The names are now compared with ``==`` in an ``if`` chain.
- In Verilator (``--binary --timing``) a ``continue`` in a loop that also holds a delay leaves variables written in that loop wrong after it: a counter incremented once a pass read 0 after three passes, while Icarus read 3. The model and its testbenches use no ``continue`` or ``break``, and put the body of such a loop in a task.
- ``tri`` is a net type keyword, so a variable of that name is a syntax error in Icarus. The model names the triangle ``triangle``.
- ``$sscanf`` returns the count of fields read in Icarus when the line ends before the format, but -1 in Verilator, even after six fields were read. The plan reader finds a seventh field by a count of exactly 7 from a format of seven fields, and checks the six fields with a format of six.
- Verilator takes a comment that begins with the word verilator as a pragma, and stops on one it does not know (BADVLTPRAGMA). Comments in the model's sources do not begin with that word.

The model target ``make model-tools`` runs the same plan in both simulators and fails if their frequencies differ by more than 1 ppm.
