"""KLOMP: SKY130 layout primitives and blocks for radar front ends."""
