=========================
UWB receiver design notes
=========================

Each design failure met while building the receiver is kept here with its cause and
its fix. Figures name the bench and corner that gave them.

1 Bias
======

