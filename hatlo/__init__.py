"""Hatlo PLL benches and measurements"""
