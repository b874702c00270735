"""Potentiostat macro trim and measurements"""
